* ==============================================================================
* serializer.sp
* 16:6 serializer from half-rate lines to six tap streams
* ==============================================================================
* ck0 rises 220 ps after ckh rise, both at the serializer pins.
* The 16 data lines arrive 40 ps to 500 ps after a ckh rise and are taken at the next ckh rise.

.subckt serializer dm0_0 dm0_1 dm1_0 dm1_1 dm2_0 dm2_1 dm3_0 dm3_1
+ dl0_0 dl0_1 dl1_0 dl1_1 dl2_0 dl2_1 dl3_0 dl3_1
+ ckh ckhb ck0 ck90 ck180 ck270
+ m_pre m_preb m_main m_mainb m_post m_postb l_pre l_preb l_main l_mainb l_post l_postb
+ vdd vss

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------

* The quarter-rate phases go through phase splitters, whose complements serve
* the 4:1 muxes alone. The retiming latches take the opposite phase as their
* complement, since the duty cycle moves only their margins.
Xbuf_ckh    ckh    ckh_buf    vdd vss clock_buffer
Xbuf_ckhb   ckhb   ckhb_buf   vdd vss clock_buffer
Xbuf_ck0    ck0    ck0_buf    ck0b_buf    vdd vss phase_splitter
Xbuf_ck90   ck90   ck90_buf   ck90b_buf   vdd vss phase_splitter
Xbuf_ck180  ck180  ck180_buf  ck180b_buf  vdd vss phase_splitter
Xbuf_ck270  ck270  ck270_buf  ck270b_buf  vdd vss phase_splitter

* The phases ck90 and ck270 also clock the early latches, 8 latch gate fins
* more than ck0 and ck180, which held their windows 0.5 ps late. A dummy
* inverter of 4 and 4 fins loads ck0 and ck180 alike.
Ndummy_ck0_p    dummy_ck0    ck0_buf    vdd  vdd  pmos_lvt l=21n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
Ndummy_ck0_n    dummy_ck0    ck0_buf    vss  vss  nmos_lvt l=21n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
Ndummy_ck180_p  dummy_ck180  ck180_buf  vdd  vdd  pmos_lvt l=21n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
Ndummy_ck180_n  dummy_ck180  ck180_buf  vss  vss  nmos_lvt l=21n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
Cw_dummy_ck0    dummy_ck0    vss  {0.15f*wire_scale}
Cw_dummy_ck180  dummy_ck180  vss  {0.15f*wire_scale}

Cw_ckh_buf     ckh_buf     vss  {0.15f*wire_scale}
Cw_ckhb_buf    ckhb_buf    vss  {0.15f*wire_scale}
Cw_ck0_buf     ck0_buf     vss  {0.15f*wire_scale}
Cw_ck90_buf    ck90_buf    vss  {0.15f*wire_scale}
Cw_ck180_buf   ck180_buf   vss  {0.15f*wire_scale}
Cw_ck270_buf   ck270_buf   vss  {0.15f*wire_scale}
Cw_ck0b_buf    ck0b_buf    vss  {0.15f*wire_scale}
Cw_ck90b_buf   ck90b_buf   vss  {0.15f*wire_scale}
Cw_ck180b_buf  ck180b_buf  vss  {0.15f*wire_scale}
Cw_ck270b_buf  ck270b_buf  vss  {0.15f*wire_scale}

* ------------------------------------------------------------------------------
* MSB plane
* ------------------------------------------------------------------------------

* 2:1 latch muxes, symbol i while ckh is high and symbol i+4 while it is low
Xlatch_m0  dm0_0 dm0_1 ckh_buf ckhb_buf m_lane0 vdd vss latch_mux2
Xlatch_m1  dm1_0 dm1_1 ckh_buf ckhb_buf m_lane1 vdd vss latch_mux2
Xlatch_m2  dm2_0 dm2_1 ckh_buf ckhb_buf m_lane2 vdd vss latch_mux2
Xlatch_m3  dm3_0 dm3_1 ckh_buf ckhb_buf m_lane3 vdd vss latch_mux2

* A lane changes half a UI after ck90 rises. The copy for window j is launched
* by the rise of ck(90(j+2)), two UI before the window opens. Each copy after
* the first in a lane is taken from the copy before it, one UI later, so every
* seam copy has passed at least three latches. Lanes 2 and 3 go through an
* early latch on ck270 first.

* lane 0
Xret_m_pre0    m_lane0     ck180_buf ck0_buf   m_pre_d0    vdd vss retime_latch
Xret_m_main1   m_pre_d0    ck270_buf ck90_buf  m_main_d1   vdd vss retime_latch
Xret_m_post2   m_main_d1   ck0_buf   ck180_buf m_post_d2   vdd vss retime_latch

* lane 1
Xret_m_pre1    m_lane1     ck270_buf ck90_buf  m_pre_d1    vdd vss retime_latch
Xret_m_main2   m_pre_d1    ck0_buf   ck180_buf m_main_d2   vdd vss retime_latch
Xret_m_post3   m_main_d2   ck90_buf  ck270_buf m_post_d3   vdd vss retime_latch

* lane 2
Xret_m_early2  m_lane2     ck270_buf ck90_buf  m_early2    vdd vss retime_latch
Xret_m_pre2    m_early2    ck0_buf   ck180_buf m_pre_d2    vdd vss retime_latch
Xret_m_main3   m_pre_d2    ck90_buf  ck270_buf m_main_d3   vdd vss retime_latch
Xret_m_post0   m_main_d3   ck180_buf ck0_buf   m_post_d0   vdd vss retime_latch

* lane 3, the early latch hands over on the complement phase
Xret_m_early3  m_lane3     ck270_buf ck90_buf  m_early3    vdd vss retime_latch
Xret_m_pre3    m_early3    ck90_buf  ck270_buf m_pre_d3    vdd vss retime_latch
Xret_m_main0   m_pre_d3    ck180_buf ck0_buf   m_main_d0   vdd vss retime_latch
Xret_m_post1   m_main_d0   ck270_buf ck90_buf  m_post_d1   vdd vss retime_latch

* 4:1 muxes
Xmux_m_pre   m_pre_d0  m_pre_d1  m_pre_d2  m_pre_d3  ck0_buf ck90_buf ck180_buf ck270_buf ck0b_buf ck90b_buf ck180b_buf ck270b_buf m_pre  m_preb  vdd vss mux4
Xmux_m_main  m_main_d0 m_main_d1 m_main_d2 m_main_d3 ck0_buf ck90_buf ck180_buf ck270_buf ck0b_buf ck90b_buf ck180b_buf ck270b_buf m_main m_mainb vdd vss mux4
Xmux_m_post  m_post_d0 m_post_d1 m_post_d2 m_post_d3 ck0_buf ck90_buf ck180_buf ck270_buf ck0b_buf ck90b_buf ck180b_buf ck270b_buf m_post m_postb vdd vss mux4

Cw_m_lane0      m_lane0      vss  {0.15f*wire_scale}
Cw_m_lane1      m_lane1      vss  {0.15f*wire_scale}
Cw_m_lane2      m_lane2      vss  {0.15f*wire_scale}
Cw_m_lane3      m_lane3      vss  {0.15f*wire_scale}
Cw_m_early2     m_early2     vss  {0.15f*wire_scale}
Cw_m_early3     m_early3     vss  {0.15f*wire_scale}
Cw_m_pre_d0     m_pre_d0     vss  {0.15f*wire_scale}
Cw_m_pre_d1     m_pre_d1     vss  {0.15f*wire_scale}
Cw_m_pre_d2     m_pre_d2     vss  {0.15f*wire_scale}
Cw_m_pre_d3     m_pre_d3     vss  {0.15f*wire_scale}
Cw_m_main_d0    m_main_d0    vss  {0.15f*wire_scale}
Cw_m_main_d1    m_main_d1    vss  {0.15f*wire_scale}
Cw_m_main_d2    m_main_d2    vss  {0.15f*wire_scale}
Cw_m_main_d3    m_main_d3    vss  {0.15f*wire_scale}
Cw_m_post_d0    m_post_d0    vss  {0.15f*wire_scale}
Cw_m_post_d1    m_post_d1    vss  {0.15f*wire_scale}
Cw_m_post_d2    m_post_d2    vss  {0.15f*wire_scale}
Cw_m_post_d3    m_post_d3    vss  {0.15f*wire_scale}

* ------------------------------------------------------------------------------
* LSB plane
* ------------------------------------------------------------------------------

* 2:1 latch muxes
Xlatch_l0  dl0_0 dl0_1 ckh_buf ckhb_buf l_lane0 vdd vss latch_mux2
Xlatch_l1  dl1_0 dl1_1 ckh_buf ckhb_buf l_lane1 vdd vss latch_mux2
Xlatch_l2  dl2_0 dl2_1 ckh_buf ckhb_buf l_lane2 vdd vss latch_mux2
Xlatch_l3  dl3_0 dl3_1 ckh_buf ckhb_buf l_lane3 vdd vss latch_mux2

* lane 0
Xret_l_pre0    l_lane0     ck180_buf ck0_buf   l_pre_d0    vdd vss retime_latch
Xret_l_main1   l_pre_d0    ck270_buf ck90_buf  l_main_d1   vdd vss retime_latch
Xret_l_post2   l_main_d1   ck0_buf   ck180_buf l_post_d2   vdd vss retime_latch

* lane 1
Xret_l_pre1    l_lane1     ck270_buf ck90_buf  l_pre_d1    vdd vss retime_latch
Xret_l_main2   l_pre_d1    ck0_buf   ck180_buf l_main_d2   vdd vss retime_latch
Xret_l_post3   l_main_d2   ck90_buf  ck270_buf l_post_d3   vdd vss retime_latch

* lane 2
Xret_l_early2  l_lane2     ck270_buf ck90_buf  l_early2    vdd vss retime_latch
Xret_l_pre2    l_early2    ck0_buf   ck180_buf l_pre_d2    vdd vss retime_latch
Xret_l_main3   l_pre_d2    ck90_buf  ck270_buf l_main_d3   vdd vss retime_latch
Xret_l_post0   l_main_d3   ck180_buf ck0_buf   l_post_d0   vdd vss retime_latch

* lane 3, the early latch hands over on the complement phase
Xret_l_early3  l_lane3     ck270_buf ck90_buf  l_early3    vdd vss retime_latch
Xret_l_pre3    l_early3    ck90_buf  ck270_buf l_pre_d3    vdd vss retime_latch
Xret_l_main0   l_pre_d3    ck180_buf ck0_buf   l_main_d0   vdd vss retime_latch
Xret_l_post1   l_main_d0   ck270_buf ck90_buf  l_post_d1   vdd vss retime_latch

* 4:1 muxes
Xmux_l_pre   l_pre_d0  l_pre_d1  l_pre_d2  l_pre_d3  ck0_buf ck90_buf ck180_buf ck270_buf ck0b_buf ck90b_buf ck180b_buf ck270b_buf l_pre  l_preb  vdd vss mux4
Xmux_l_main  l_main_d0 l_main_d1 l_main_d2 l_main_d3 ck0_buf ck90_buf ck180_buf ck270_buf ck0b_buf ck90b_buf ck180b_buf ck270b_buf l_main l_mainb vdd vss mux4
Xmux_l_post  l_post_d0 l_post_d1 l_post_d2 l_post_d3 ck0_buf ck90_buf ck180_buf ck270_buf ck0b_buf ck90b_buf ck180b_buf ck270b_buf l_post l_postb vdd vss mux4

Cw_l_lane0      l_lane0      vss  {0.15f*wire_scale}
Cw_l_lane1      l_lane1      vss  {0.15f*wire_scale}
Cw_l_lane2      l_lane2      vss  {0.15f*wire_scale}
Cw_l_lane3      l_lane3      vss  {0.15f*wire_scale}
Cw_l_early2     l_early2     vss  {0.15f*wire_scale}
Cw_l_early3     l_early3     vss  {0.15f*wire_scale}
Cw_l_pre_d0     l_pre_d0     vss  {0.15f*wire_scale}
Cw_l_pre_d1     l_pre_d1     vss  {0.15f*wire_scale}
Cw_l_pre_d2     l_pre_d2     vss  {0.15f*wire_scale}
Cw_l_pre_d3     l_pre_d3     vss  {0.15f*wire_scale}
Cw_l_main_d0    l_main_d0    vss  {0.15f*wire_scale}
Cw_l_main_d1    l_main_d1    vss  {0.15f*wire_scale}
Cw_l_main_d2    l_main_d2    vss  {0.15f*wire_scale}
Cw_l_main_d3    l_main_d3    vss  {0.15f*wire_scale}
Cw_l_post_d0    l_post_d0    vss  {0.15f*wire_scale}
Cw_l_post_d1    l_post_d1    vss  {0.15f*wire_scale}
Cw_l_post_d2    l_post_d2    vss  {0.15f*wire_scale}
Cw_l_post_d3    l_post_d3    vss  {0.15f*wire_scale}

.ends serializer
