spur bench: the three comparators deciding 1 mV over the input common-mode range
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}

* STROBE
* a kit inverter stands in for the logic output, 62.5 MHz
Vss ss 0 pulse({vdd} 0 @T_FIRST@ 100p 100p 7.9n 16n)
Rs ss sin 200
Xis strobe sin 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xps strobe sin vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15

* INPUTS
* common mode and sign change in the middle of each reset phase; 1 kohm from each source
Vp srcp 0 pwl(@PWL_P@)
Vn srcn 0 pwl(@PWL_N@)
Rqp srcp qp 1k
Rqn srcn qn 1k
Rhp srcp hp 1k
Rhn srcn hn 1k
Rlp srcp lp 1k
Rln srcn ln 1k

* COMPARATORS, each with its own inputs
Xcmpq vdd 0 qp qn strobe q_sign clkcomp
Xcmphi vdd 0 hp hn strobe v_hi clkcomp
Xcmplo vdd 0 lp ln strobe v_lo clkcomp
Cq q_sign 0 5f
Chi v_hi 0 5f
Clo v_lo 0 5f

.options method=trap klu
.save v(strobe) v(q_sign) v(v_hi) v(v_lo)

.control
tran 5p @T_STOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(strobe) v(q_sign) v(v_hi) v(v_lo)
.endc
.end
