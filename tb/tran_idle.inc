* ----------------------------------------------------------------------------
* tran_idle.inc    transient with the 100 ps step limit lifted while idle
* ----------------------------------------------------------------------------
*
* Read inside a .control block in place of the tran line. The deck sets
* t_stop and the idle windows, idle_from and idle_to (ascending times
* inside the run, one pair a window), in which nothing but settling bias
* moves, and saves pwm. There the step runs under ngspice's own limit of a
* fiftieth of the run and its truncation error, and everywhere else under
* the 100 ps limit of the benches. ngspice sets the limit afresh at each
* resume, and a stop stays true once passed, so every stop is deleted
* first. A window that is out of order, or that holds a PWM edge, ends the
* run with an error, since an edge taken at a coarse step moved a dead time
* by 0.16 ns.

let idle_n = length(idle_from)
if length(idle_to) ne idle_n
  echo "tran_idle: idle_from and idle_to differ in length"
  quit 1
end
* ngspice cannot index a vector of one value, so the windows are copied
* with a spare value at the end, which no loop reads
compose idle_f values $&idle_from 1
compose idle_t values $&idle_to 1
let idle_k = 0
while idle_k lt idle_n
  let idle_bad = (idle_t[idle_k] le idle_f[idle_k]) + (idle_t[idle_k] ge t_stop)
  if idle_k gt 0
    let idle_bad = idle_bad + (idle_f[idle_k] lt idle_t[idle_k - 1])
  end
  if idle_bad
    echo "tran_idle: idle window $&idle_k is out of order or past the end"
    quit 1
  end
  let idle_k = idle_k + 1
end

let idle_k = 0
let idle_at = idle_f[0]
stop when time > $&idle_at
tran 100p $&t_stop
while idle_k lt idle_n
  set nostepsizelimit
  delete all
  let idle_at = idle_t[idle_k]
  stop when time > $&idle_at
  resume
  unset nostepsizelimit
  delete all
  let idle_k = idle_k + 1
  if idle_k lt idle_n
    let idle_at = idle_f[idle_k]
    stop when time > $&idle_at
  end
  resume
end

* No PWM edge inside a window: pwm stays within half its swing across the
* points of each
let idle_swing = vecmax(abs(v(pwm)))
let idle_k = 0
while idle_k lt idle_n
  let idle_in = (time ge idle_f[idle_k]) * (time le idle_t[idle_k])
  let idle_high = vecmax(v(pwm) * idle_in - 1e3 * (1 - idle_in))
  let idle_low = vecmin(v(pwm) * idle_in + 1e3 * (1 - idle_in))
  if idle_high - idle_low gt idle_swing / 2
    echo "tran_idle: a PWM edge lies inside idle window $&idle_k"
    quit 1
  end
  let idle_k = idle_k + 1
end
