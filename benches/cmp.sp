* cmp.sp  StrongARM offset and kickback
*-----------------------------------------------------------------------
* Offset is the differential input at the first "above" decision of a
* slow rising ramp, strobed at 160 MHz and registered on the falling
* edge. The threshold crossing of q itself is not used, because q can
* glitch while both latch outputs dip together. Kickback is the net charge
* drawn from the output node during one evaluate phase, and its largest
* excursion inside that phase. The decision time runs from the strobe of
* that first "above" decision, whose overdrive is under one ramp step
* (0.25 mV), to the StrongARM outputs parting by half the supply; at slow
* it must lie well inside the half period. meas.post reads the dump.

.param vthr=1.265
.param tramp=1.25u

* supplies and clock
Vdd      vdd   0     {vdd}
Vclk     clks  0     pulse(0 {vdd} 2n 100p 100p 3.025n 6.25n)
Rclk     clks  clkin 50
Xclkbuf  clkin 0 0 vdd vdd clk  sky130_fd_sc_hd__buf_4

* threshold reference through 50 Ohm, 5 pF decoupling as in celer_top
Vthr     thrs  0     {vthr}
Rthr     thrs  thr   50
Cthr     thr   0     5p

* ramp on the output node, 5 pF as at the amplifier output
Vramp    rmps  0     pwl(0 {vthr-0.025} 20n {vthr-0.025} {20n+tramp} {vthr+0.025})
Rramp    rmps  outx  100
Cout     outx  0     5p
Vsense   outx  inp   0

* device under test and its next stage
Xdut     inp thr clk q qb vdd 0  strongarm
Xbq      q  0 0 vdd vdd qbuf  sky130_fd_sc_hd__buf_2
Xbqb     qb 0 0 vdd vdd qbbuf sky130_fd_sc_hd__buf_2

* decision register on the falling edge, as in the logic
Xclkn    clk  0 0 vdd vdd clkn sky130_fd_sc_hd__inv_2
Xreg     clkn qbuf 0 0 vdd vdd dec sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(thr) v(dec) i(vsense) v(clk) v(xdut.outa) v(xdut.outb)
tran 20p 1.3u
wrdata cmp.txt v(inp) v(thr) v(dec) i(vsense) v(clk) v(xdut.outa) v(xdut.outb)
.endc
.end
