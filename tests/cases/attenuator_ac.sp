50 ohm T attenuator between matched ports

* driven from port 1
Vs1 src1 0 dc 0 ac 1
Rs1 src1 f1 50
Ra1 f1 fmid 26
Rb1 fmid 0 35
Rc1 fmid f2 26
Rl1 f2 0 50

* driven from port 2
Vs2 src2 0 dc 0 ac 1
Rs2 src2 r2 50
Ra2 r1 rmid 26
Rb2 rmid 0 35
Rc2 rmid r2 26
Rl2 r1 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1e6 1e10
wrdata attenuator_ac.txt v(src1) v(f1) v(f2) v(src2) v(r1) v(r2)
.endc
.end
