* tran_idle: the second window holds the PWM fall at 100 ns
*> edge
*! from 10n 60n
*! to 40n 120n
Vpwm    pwm     0   pwl(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0)
Rload   pwm     out 1k
Cload   out     0   10p
