* ==============================================================================
* channel_pulses.sp
* Channel stand-in pulses of the MSB and LSB groups
* ==============================================================================
* Each group is an ideal linear source of 50 Ohm a side, with no transistor
* driver, into the pads, channel and receiver of the lane bench. The sources
* carry 2/3 and 1/3 of the 1.4 V open-circuit swing for one UI with 20 ps
* edges, and reach half swing at 10 ps, which is the launch.

.include ../../../benches/channel.sp

.param ui    = {1/12e9}
.param edge  = 20p
.param width = {ui-edge}

* MSB group
Vmsb_p   src_mp 0      pulse(0  0.466667 0 {edge} {edge} {width} 1)
Vmsb_n   src_mn 0      pulse(0 -0.466667 0 {edge} {edge} {width} 1)
Rmsb_p   src_mp mp     50
Rmsb_n   src_mn mn     50
Cmsb_np  mp     0      200f
Cmsb_nn  mn     0      200f
Xmsb     mp mn  rmp rmn 0 channel
Cmsb_fp  rmp    0      200f
Cmsb_fn  rmn    0      200f
Rmsb_rp  rmp    mtap   50
Rmsb_rn  rmn    mtap   50
Cmsb_tap mtap   0      10p

* LSB group
Vlsb_p   src_lp 0      pulse(0  0.233333 0 {edge} {edge} {width} 1)
Vlsb_n   src_ln 0      pulse(0 -0.233333 0 {edge} {edge} {width} 1)
Rlsb_p   src_lp lp     50
Rlsb_n   src_ln ln     50
Clsb_np  lp     0      200f
Clsb_nn  ln     0      200f
Xlsb     lp ln  rlp rln 0 channel
Clsb_fp  rlp    0      200f
Clsb_fn  rln    0      200f
Rlsb_rp  rlp    ltap   50
Rlsb_rn  rln    ltap   50
Clsb_tap ltap   0      10p

.control
set num_threads=1
tran 0.5p 10.1n 0 0.5p
let v_msb = v(rmp)-v(rmn)
let v_lsb = v(rlp)-v(rln)
set wr_vecnames
set wr_singlescale
wrdata channel_pulses.txt v_msb v_lsb
.endc
.end
