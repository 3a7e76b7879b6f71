* tran: QVCO from the EN edge to steady oscillation, the I tank kicked 1 ns after EN and the Q tank seeded 80 deg ahead
Xdut VDD 0 EN IBIAS VTUNE IP IN QP QN qvco
Vdd VDD 0 {vdd}
Ven EN 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Vtune VTUNE 0 {vtune}
Ibias 0 IBIAS 50u
Cip IP 0 {cload}
Cin IN 0 {cload}
Cqp QP 0 {cload}
Cqn QN 0 {cload}

* Q starts qlead deg ahead of I: an inverted kick (180 - qlead) / 360 of a period after the I kick;
* the period comes from a fit of the frequency over VTUNE at tt
.param qlead=80
.param fseed={6.172e9 - 0.135e9 * vtune - 0.503e9 * vtune * vtune}
.param qdelay={(180 - qlead) / 360 / fseed}
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)
Ikickq QP QN pulse(0 1u {2n + qdelay} 10p 10p 90p 1)

.control
* the run length follows the corner (QVCO schematic, Benches): at 125 C the
* envelope is within 1 % of its end only from 14.3 ns (ss_hot, VTUNE 0.6 V,
* the timed CI run of 282aef9), and the amplitude window of 32 cycles must follow it;
* at 27 and -40 C from 11.6 ns at the latest, so the tt runs, the Monte Carlo
* samples among them, are the shortest
if $temp > 100
  tran 10p 22n
else
  tran 10p 20n
end
let idd = -i(Vdd)
let en = v(EN)
let vtune = v(VTUNE)
let vdd = v(VDD)
let ip = v(IP)
let in = v(IN)
let qp = v(QP)
let qn = v(QN)
let ibias = v(IBIAS)
let nb = v(xdut.nb)
let dref = v(xdut.dref)
let well_a = v(xdut.a)
let well_b = v(xdut.b)
let well_c = v(xdut.c)
let well_d = v(xdut.d)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let s1 = v(xdut.s1)
let s2 = v(xdut.s2)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let enb = v(xdut.enb)
let enn = v(xdut.enn)
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata tran.txt en vtune vdd idd ip in qp qn ibias nb dref well_a well_b well_c well_d x1p x1n x2p x2n t1 t2 s1 s2 vb1 vb2 enb enn
.endc
.end
