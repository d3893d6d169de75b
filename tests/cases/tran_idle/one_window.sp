* tran_idle: a single window, which ngspice holds as a vector of one value
*> ran
*! from 110n
*! to 190n
Vpwm    pwm     0   pwl(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0)
Rload   pwm     out 1k
Cload   out     0   10p
