* tran_idle: windows clear of the PWM edges at 50 and 100 ns
*> ran
*! from 10n 60n 110n
*! to 40n 99n 190n
Vpwm    pwm     0   pwl(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0)
Rload   pwm     out 1k
Cload   out     0   10p
