* dead-time case: low side on 10 ns before the high side turns off at one fall
*> dead_min_ns -10.0 0.01
*> dead_max_ns 10.6 0.01
*! edges 6
*! quiet_end 160n
vrst rst 0 0
vpwm pwm 0 pwl(0.000n 0.000 99.900n 0.000 100.100n 1.200 149.900n 1.200 150.100n 0.000 199.900n 0.000 200.100n 1.200 249.900n 1.200 250.100n 0.000 299.900n 0.000 300.100n 1.200 349.900n 1.200 350.100n 0.000 400.000n 0.000)
vhs hs 0 pwl(0.000n 0.000 112.900n 0.000 113.100n 3.300 152.900n 3.300 153.100n 0.000 213.400n 0.000 213.600n 3.300 262.900n 3.300 263.100n 0.000 312.900n 0.000 313.100n 3.300 352.900n 3.300 353.100n 0.000 400.000n 0.000)
vls ls 0 pwl(0.000n 3.300 102.900n 3.300 103.100n 0.000 163.100n 0.000 163.300n 3.300 202.900n 3.300 203.100n 0.000 252.900n 0.000 253.100n 3.300 302.900n 3.300 303.100n 0.000 363.500n 0.000 363.700n 3.300 400.000n 3.300)
vcode4 code4 0 pwl(0.000n 0.000 400.000n 0.000)
vcode3 code3 0 pwl(0.000n 1.200 400.000n 1.200)
vcode2 code2 0 pwl(0.000n 0.000 400.000n 0.000)
vcode1 code1 0 pwl(0.000n 1.200 400.000n 1.200)
vcode0 code0 0 pwl(0.000n 1.200 400.000n 1.200)
