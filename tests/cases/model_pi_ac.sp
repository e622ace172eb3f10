300 ohm shunt, 100 ohm series, 300 ohm shunt, in 100 ohm ports, forward, reverse and loaded

* driven from port 1, port 2 in 100 ohm
vs1 src1 0 dc 0 ac 1
rs1 src1 f1 100
ra1 f1 0 300
rb1 f1 f2 100
rc1 f2 0 300
rl1 f2 0 100

* driven from port 2, port 1 in 100 ohm
vs2 src2 0 dc 0 ac 1
rs2 src2 r2 100
ra2 r1 0 300
rb2 r1 r2 100
rc2 r2 0 300
rl2 r1 0 100

* driven from port 1, port 2 in 200 ohm
vs3 src3 0 dc 0 ac 1
rs3 src3 l1 100
ra3 l1 0 300
rb3 l1 l2 100
rc3 l2 0 300
rl3 l2 0 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2e9 2e9
let i3 = (v(src3) - v(l1)) / 100
wrdata model_pi_ac.txt v(f1) v(f2) v(r1) v(r2) v(l1) v(l2) i3
.endc
.end
