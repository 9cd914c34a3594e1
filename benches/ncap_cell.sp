* ncap_cell.sp  ncap_core capacitance per code step at 50 MHz
*-----------------------------------------------------------------------
* Each output is held at 1.0 V by a bench source with a differential AC
* drive, and the current into the cell is sensed per side. Refresh is
* open, so the gates sit on vgb through 1 GH, and each array plate is held
* to its source node through 1 GH for the same reason. Codes 0 and 15 run
* side by side. meas.cell reads the dump.
*
* bias_gen cannot be listed beside the drawn core, because a listed cell
* without layout voids the row. Its outputs come from bench sources through
* 1 kOhm instead, at the levels that its schematic gives at each corner
* (the corner parameters bias_vgb, bias_tail and bias_cascode).

* supply and biases
Vdd     vdd   0     {vdd}
Vvgb    vgbs  0     {bias_vgb}
Rvgb    vgbs  vgb   1k
Vtail   tails 0     {bias_tail}
Rtail   tails tailbias 1k
Vcas    cass  0     {bias_cascode}
Rcas    cass  tailcas  1k

* held switch states: refresh open
Vhigh   high  0     {vdd}
Rrfr    0     rfr   1k
Rrfrb   high  rfrb  1k
Rcode0  0     c0    1k
Rcode15 high  c15   1k

* code 0
Vdp0    dp0   0     dc 1.0 ac 0.5
Vdn0    dn0   0     dc 1.0 ac 0.5 180
Vsp0    dp0   outp0 0
Vsn0    dn0   outn0 0
Xc0     outp0 outn0 vgb rfr rfrb c0 c0 c0 c0 tailbias tailcas 0  ncap_core
Lgp0    xc0.gp   vgb      1G
Lgn0    xc0.gn   vgb      1G
Lxp00   xc0.xp0  xc0.sp   1G
Lxp10   xc0.xp1  xc0.sp   1G
Lxp20   xc0.xp2  xc0.sp   1G
Lxp30   xc0.xp3  xc0.sp   1G
Lxn00   xc0.xn0  xc0.sn   1G
Lxn10   xc0.xn1  xc0.sn   1G
Lxn20   xc0.xn2  xc0.sn   1G
Lxn30   xc0.xn3  xc0.sn   1G

* code 15
Vdp15   dp15  0     dc 1.0 ac 0.5
Vdn15   dn15  0     dc 1.0 ac 0.5 180
Vsp15   dp15  outp15 0
Vsn15   dn15  outn15 0
Xc15    outp15 outn15 vgb rfr rfrb c15 c15 c15 c15 tailbias tailcas 0  ncap_core
Lgp15   xc15.gp  vgb      1G
Lgn15   xc15.gn  vgb      1G
Lxp015  xc15.xp0 xc15.sp  1G
Lxp115  xc15.xp1 xc15.sp  1G
Lxp215  xc15.xp2 xc15.sp  1G
Lxp315  xc15.xp3 xc15.sp  1G
Lxn015  xc15.xn0 xc15.sn  1G
Lxn115  xc15.xn1 xc15.sn  1G
Lxn215  xc15.xn2 xc15.sn  1G
Lxn315  xc15.xn3 xc15.sn  1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 10meg 200meg
wrdata ncap_cell.txt i(vsp0) i(vsn0) v(outp0) v(outn0) i(vsp15) i(vsn15) v(outp15) v(outn15)
.endc
.end
