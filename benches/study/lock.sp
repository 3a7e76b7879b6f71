* lock: QVCO phase lock from two opposite start phases, kicks into both tanks 1 ns after EN
.include corner.spice
.include inductor3.spice
.include qvco.spice

* qsign +1 starts Q in phase with I, -1 in anti-phase
.param vtune=0.6
.param qsign=1
.param stop=150n
.param cload=50f
.csparam stop={stop}

Xdut VDD 0 EN IBIAS VTUNE IP IN QP QN qvco
Vdd VDD 0 {vdd}
Ven EN 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Vtune VTUNE 0 {vtune}
Ibias 0 IBIAS 50u
Cip IP 0 {cload}
Cin IN 0 {cload}
Cqp QP 0 {cload}
Cqn QN 0 {cload}

* 0.1 fC differential kicks, current into IP and out of IN, and into QP times qsign
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)
Ikickq QN QP pulse(0 {qsign * 1u} 2n 10p 10p 90p 1)

.option klu method=gear

.control
tran 10p $&stop
let ip = v(IP)
let in = v(IN)
let qp = v(QP)
let qn = v(QN)
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata lock_waves.txt ip in qp qn
.endc
.end
