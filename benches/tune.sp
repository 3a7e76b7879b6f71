* tune: QVCO with VTUNE stepped from 0 to 1.2 V in 0.2 V steps, the first step held through start-up and lock
Xdut VDD 0 EN IBIAS VTUNE IP IN QP QN qvco
Vdd VDD 0 {vdd}
Ven EN 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Ibias 0 IBIAS 50u
Cip IP 0 {cload}
Cin IN 0 {cload}
Cqp QP 0 {cload}
Cqn QN 0 {cload}
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)

* 30 ns at 0 V for start-up and the first lock, then 8 ns at each step
Vtune VTUNE 0 pwl(0 0 30n 0 30.1n 0.2 38n 0.2 38.1n 0.4 46n 0.4 46.1n 0.6 54n 0.6 54.1n 0.8 62n 0.8 62.1n 1 70n 1 70.1n 1.2)

.control
tran 10p 78n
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
