ingrot_div2 state testbench
* ----------------------------------------------------------------------------
* div2_state.sp : divider held state through the first clock edges
* ----------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_div2.sub
.option method=gear reltol=1e-4

* supplies, bias and trim code 4
vdd     vdd     0   {vdd}
vss     vss     0   0
ibias   vdd     ib  40u
vtrim0  trim0   0   0
vtrim1  trim1   0   0
vtrim2  trim2   0   {vdd}

* clock crossing zero rising at t=0
vclkp   sourcep 0   sin({vdd-0.25}  0.25 5g 0 0 0)
vclkn   sourcen 0   sin({vdd-0.25} -0.25 5g 0 0 0)
rclkp   sourcep clk_p 100
rclkn   sourcen clk_n 100

* divider with selector and pair-gate loads
xdiv    vdd vss clk_p clk_n trim0 trim1 trim2 ib ip in qp qn ingrot_div2
cload_ip ip vss 25f
cload_in in vss 25f
cload_qp qp vss 25f
cload_qn qn vss 25f

* held state
.ic v(ip)={vdd} v(in)={vdd-0.3} v(qp)={vdd-0.3} v(qn)={vdd}

.save v(qp) v(qn)
.tran 1p 1.5n 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata state.txt v(qp) v(qn)
.endc
.end
