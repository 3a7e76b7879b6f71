* tune: QVCO with VTUNE stepped from 0 to 1.2 V in 0.2 V steps, the first step held through start-up
Xdut VDD 0 EN IBIAS VTUNE IP IN QP QN qvco
Vdd VDD 0 {vdd}
Ven EN 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Ibias 0 IBIAS 50u
Cip IP 0 {cload}
Cin IN 0 {cload}
Cqp QP 0 {cload}
Cqn QN 0 {cload}
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)

* 15 ns for start-up at 0 V, then 8 ns at each step
Vtune VTUNE 0 pwl(0 0 15n 0 15.1n 0.2 23n 0.2 23.1n 0.4 31n 0.4 31.1n 0.6 39n 0.6 39.1n 0.8 47n 0.8 47.1n 1 55n 1 55.1n 1.2)

.control
tran 10p 63n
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
