* ==============================================================================
* lane_top.sp
* Transmitter lane: serializer and both driver sides
* ==============================================================================

.subckt lane_top dm0_0 dm0_1 dm1_0 dm1_1 dm2_0 dm2_1 dm3_0 dm3_1 dl0_0 dl0_1
+ dl1_0 dl1_1 dl2_0 dl2_1 dl3_0 dl3_1 ckh ckhb ck0 ck90 ck180 ck270 msel0_0
+ msel0_1 msel1_0 msel1_1 msel2_0 msel2_1 msel3_0 msel3_1 msel4_0 msel4_1
+ msel5_0 msel5_1 msel6_0 msel6_1 lsel0_0 lsel0_1 lsel1_0 lsel1_1 lsel2_0
+ lsel2_1 lsel3_0 lsel3_1 lsel4_0 lsel4_1 lsel5_0 lsel5_1 lsel6_0 lsel6_1 mpu0
+ mpu1 mpu2 mpu3 mpu4 mpu5 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 lpu0 lpu1 lpu2 lpu3
+ lpu4 lpu5 lpd0 lpd1 lpd2 lpd3 lpd4 lpd5 code_clk padp padn vdd vss

* serializer
Xserializer dm0_0 dm0_1 dm1_0 dm1_1 dm2_0 dm2_1 dm3_0 dm3_1 dl0_0 dl0_1 dl1_0
+ dl1_1 dl2_0 dl2_1 dl3_0 dl3_1 ckh ckhb ck0 ck90 ck180 ck270 m_pre m_preb
+ m_main m_mainb m_post m_postb l_pre l_preb l_main l_mainb l_post l_postb vdd
+ vss serializer

* pad P: true main, complement pre and post
Xside_p m_main m_preb m_postb l_main l_preb l_postb node_p msel0_0 msel0_1
+ msel1_0 msel1_1 msel2_0 msel2_1 msel3_0 msel3_1 msel4_0 msel4_1 msel5_0
+ msel5_1 msel6_0 msel6_1 lsel0_0 lsel0_1 lsel1_0 lsel1_1 lsel2_0 lsel2_1
+ lsel3_0 lsel3_1 lsel4_0 lsel4_1 lsel5_0 lsel5_1 lsel6_0 lsel6_1 mpu0 mpu1
+ mpu2 mpu3 mpu4 mpu5 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 lpu0 lpu1 lpu2 lpu3 lpu4
+ lpu5 lpd0 lpd1 lpd2 lpd3 lpd4 lpd5 code_clk vdd vss driver_side

* pad N: mirror on the complement streams
Xside_n m_mainb m_pre m_post l_mainb l_pre l_post node_n msel0_0 msel0_1 msel1_0
+ msel1_1 msel2_0 msel2_1 msel3_0 msel3_1 msel4_0 msel4_1 msel5_0 msel5_1
+ msel6_0 msel6_1 lsel0_0 lsel0_1 lsel1_0 lsel1_1 lsel2_0 lsel2_1 lsel3_0
+ lsel3_1 lsel4_0 lsel4_1 lsel5_0 lsel5_1 lsel6_0 lsel6_1 mpu0 mpu1 mpu2 mpu3
+ mpu4 mpu5 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 lpd0
+ lpd1 lpd2 lpd3 lpd4 lpd5 code_clk vdd vss driver_side

* series pad inductors, driver node to pad; driver_side carries the wire
* load of each driver node
Xinductor_p node_p padp pad_inductor
Xinductor_n node_n padn pad_inductor

* stream wires
Cw_m_pre    m_pre    vss {0.15f*wire_scale}
Cw_m_preb   m_preb   vss {0.15f*wire_scale}
Cw_m_main   m_main   vss {0.15f*wire_scale}
Cw_m_mainb  m_mainb  vss {0.15f*wire_scale}
Cw_m_post   m_post   vss {0.15f*wire_scale}
Cw_m_postb  m_postb  vss {0.15f*wire_scale}
Cw_l_pre    l_pre    vss {0.15f*wire_scale}
Cw_l_preb   l_preb   vss {0.15f*wire_scale}
Cw_l_main   l_main   vss {0.15f*wire_scale}
Cw_l_mainb  l_mainb  vss {0.15f*wire_scale}
Cw_l_post   l_post   vss {0.15f*wire_scale}
Cw_l_postb  l_postb  vss {0.15f*wire_scale}

.ends lane_top
