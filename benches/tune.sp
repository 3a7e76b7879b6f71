* tune: QVCO with VTUNE stepped from 0 to 1.2 V in 0.2 V steps, the first step held through start-up and lock
Xdut VDD 0 EN IBIAS VTUNE IP IN QP QN qvco
Vdd VDD 0 {vdd}
Ven EN 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Ibias 0 IBIAS 50u
Cip IP 0 {cload}
Cin IN 0 {cload}
Cqp QP 0 {cload}
Cqn QN 0 {cload}

* Q seeded 80 deg ahead of I, as in the tran bench, with the period at VTUNE 0
.param qlead=80
.param fseed=6.149e9
.param qdelay={(180 - qlead) / 360 / fseed}
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)
Ikickq QP QN pulse(0 1u {2n + qdelay} 10p 10p 90p 1)

* 16 ns at 0 V for start-up and the first lock, then 5 ns at each step; the
* frequency settled within 2 ns of a step in a scratch run at tt
Vtune VTUNE 0 pwl(0 0 16n 0 16.1n 0.2 21n 0.2 21.1n 0.4 26n 0.4 26.1n 0.6 31n 0.6 31.1n 0.8 36n 0.8 36.1n 1 41n 1 41.1n 1.2)

.control
tran 10p 46n
let vtune = v(VTUNE)
let ip = v(IP)
let in = v(IN)
let qp = v(QP)
let qn = v(QN)
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata tune.txt vtune ip in qp qn
.endc
.end
