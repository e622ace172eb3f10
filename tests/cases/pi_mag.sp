100 ohm shunt, 50 ohm series reactance, 100 ohm shunt, forward and reverse

* 3.9789 nH is j50 ohm at 2 GHz
.param lser=3.97887e-9

* driven from port 1
Vs1 src1 0 dc 0 ac 1
Rs1 src1 f1 50
Ra1 f1 0 100
Lb1 f1 f2 {lser}
Rc1 f2 0 100
Rl1 f2 0 50

* driven from port 2
Vs2 src2 0 dc 0 ac 1
Rs2 src2 r2 50
Ra2 r1 0 100
Lb2 r1 r2 {lser}
Rc2 r2 0 100
Rl2 r1 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2e9 2e9
wrdata pi_mag.txt v(src1) v(f1) v(f2) v(src2) v(r1) v(r2)
.endc
.end
