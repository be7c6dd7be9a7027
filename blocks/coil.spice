* coil: differential centre-tapped inductor, pi model
.subckt coil p n ct

* windings, 0.75 nH a side, series loss from coil_q at 3.2 GHz
Lp p mp 0.75n
Rp mp ct {2*3.14159265*3.2e9*0.75e-9/coil_q}
Ln n mn 0.75n
Rn mn ct {2*3.14159265*3.2e9*0.75e-9/coil_q}

* substrate, each side
* The port list has no vss, so the substrate branches return to the global ground node 0.
Coxp p subp 30f
Rsubp subp 0 200
Csubp subp 0 10f
Coxn n subn 30f
Rsubn subn 0 200
Csubn subn 0 10f
.ends coil
