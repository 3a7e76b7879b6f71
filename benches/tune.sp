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
.param fseed=6.172e9
.param qdelay={(180 - qlead) / 360 / fseed}
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)
Ikickq QP QN pulse(0 1u {2n + qdelay} 10p 10p 90p 1)

* coupling of the tank coils, the lines that routedtank.tran writes from [floorplan] of
* params/qvco_sizes.toml (make sizing)
Khalves1 L.xdut.xl1n.Lcoil L.xdut.xl1s.Lcoil 0.00014736434807295973
Khalves2 L.xdut.xl2e.Lcoil L.xdut.xl2w.Lcoil 0.00014736434807295973
Kcores_l1n_l2e L.xdut.xl1n.Lcoil L.xdut.xl2e.Lcoil 0.00011774957371873688
Kcores_l1n_l2w L.xdut.xl1n.Lcoil L.xdut.xl2w.Lcoil 0.00011774957371873688
Kcores_l1s_l2e L.xdut.xl1s.Lcoil L.xdut.xl2e.Lcoil 0.00011774957371873688
Kcores_l1s_l2w L.xdut.xl1s.Lcoil L.xdut.xl2w.Lcoil 0.00011774957371873688

* 16 ns at 0 V for start-up and the first lock, then 6 ns at each step, which
* holds 20 cycles at 5 GHz after the 2 ns that the frequency took to settle in a
* scratch run at tt
Vtune VTUNE 0 pwl(0 0 16n 0 16.1n 0.2 22n 0.2 22.1n 0.4 28n 0.4 28.1n 0.6 34n 0.6 34.1n 0.8 40n 0.8 40.1n 1 46n 1 46.1n 1.2)

.control
tran 10p 52n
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
