* ==============================================================================
* tap_select.sp
* Static 3:1 tap select with inverted output
* ==============================================================================

.subckt tap_select main pre post sel0 sel1 y vdd vss size=1

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* sel0 sel1 selects main (00), pre (10) or post (01). 11 is not used.
* Each stream has its own tri-state inverter of the same shape, so the delay
* does not depend on which stream a segment takes. The enables sit next to y
* so that an unselected stream never reaches it.

* ------------------------------------------------------------------------------
* Branch sizes
* ------------------------------------------------------------------------------
* size counts twentieths of the LSB group, as in the segment driven. Fins grow
* with size plus an offset for the fixed wire load, which weighs most on the
* small segments. The entries were set on the driver bench together with the
* predriver's, so that the chain of every size has the same delay from its
* stream to its data gates within about 2 ps at every corner. An enable takes
* a fin less than its data device where whole fins would miss that.
.param data_p = {size == 1 ? 4 : size == 2 ? 5 : size == 4 ? 7 : size == 6 ? 9
+ : size == 8 ? 11 : size == 12 ? 16 : nint(1.1*size + 2.6)}
.param en_p   = {size == 1 ? 3 : size == 2 ? 4 : size == 4 ? 6 : size == 6 ? 8
+ : size == 8 ? 10 : size == 12 ? 15 : nint(1.1*size + 1.6)}
.param data_n = {size == 1 ? 4 : size == 2 ? 4 : size == 4 ? 5 : size == 6 ? 7
+ : size == 8 ? 9 : size == 12 ? 12 : nint(0.8*size + 2.2)}
.param en_n   = {size == 1 ? 2 : size == 2 ? 3 : size == 4 ? 5 : size == 6 ? 7
+ : size == 8 ? 8 : size == 12 ? 12 : nint(0.9*size + 1.2)}

* ------------------------------------------------------------------------------
* Enable decode
* ------------------------------------------------------------------------------
* 2 fins: the pmos enables are driven alike, stiff against kick from y
Nmain_en_p0 main_en_mid sel0 vdd vdd pmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nmain_en_p1 main_en sel1 main_en_mid vdd pmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nmain_en_n0 main_en sel0 vss vss nmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nmain_en_n1 main_en sel1 vss vss nmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nmain_off_p main_off main_en vdd vdd pmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nmain_off_n main_off main_en vss vss nmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Npre_off_p pre_off sel0 vdd vdd pmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Npre_off_n pre_off sel0 vss vss nmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Npost_off_p post_off sel1 vdd vdd pmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Npost_off_n post_off sel1 vss vss nmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* ------------------------------------------------------------------------------
* Main branch
* ------------------------------------------------------------------------------
Nmain_p main_up main vdd vdd pmos_slvt l=21n nfin={data_p}
+ asej={data_p*ja} adej={data_p*ja} psej={data_p*jp+jq} pdej={data_p*jp+jq}
Nmain_p_enable y main_off main_up vdd pmos_slvt l=21n nfin={en_p}
+ asej={en_p*ja} adej={en_p*ja} psej={en_p*jp+jq} pdej={en_p*jp+jq}
Nmain_n_enable y main_en main_down vss nmos_slvt l=21n nfin={en_n}
+ asej={en_n*ja} adej={en_n*ja} psej={en_n*jp+jq} pdej={en_n*jp+jq}
Nmain_n main_down main vss vss nmos_slvt l=21n nfin={data_n}
+ asej={data_n*ja} adej={data_n*ja} psej={data_n*jp+jq} pdej={data_n*jp+jq}

* ------------------------------------------------------------------------------
* Pre branch
* ------------------------------------------------------------------------------
Npre_p pre_up pre vdd vdd pmos_slvt l=21n nfin={data_p}
+ asej={data_p*ja} adej={data_p*ja} psej={data_p*jp+jq} pdej={data_p*jp+jq}
Npre_p_enable y pre_off pre_up vdd pmos_slvt l=21n nfin={en_p}
+ asej={en_p*ja} adej={en_p*ja} psej={en_p*jp+jq} pdej={en_p*jp+jq}
Npre_n_enable y sel0 pre_down vss nmos_slvt l=21n nfin={en_n}
+ asej={en_n*ja} adej={en_n*ja} psej={en_n*jp+jq} pdej={en_n*jp+jq}
Npre_n pre_down pre vss vss nmos_slvt l=21n nfin={data_n}
+ asej={data_n*ja} adej={data_n*ja} psej={data_n*jp+jq} pdej={data_n*jp+jq}

* ------------------------------------------------------------------------------
* Post branch
* ------------------------------------------------------------------------------
Npost_p post_up post vdd vdd pmos_slvt l=21n nfin={data_p}
+ asej={data_p*ja} adej={data_p*ja} psej={data_p*jp+jq} pdej={data_p*jp+jq}
Npost_p_enable y post_off post_up vdd pmos_slvt l=21n nfin={en_p}
+ asej={en_p*ja} adej={en_p*ja} psej={en_p*jp+jq} pdej={en_p*jp+jq}
Npost_n_enable y sel1 post_down vss nmos_slvt l=21n nfin={en_n}
+ asej={en_n*ja} adej={en_n*ja} psej={en_n*jp+jq} pdej={en_n*jp+jq}
Npost_n post_down post vss vss nmos_slvt l=21n nfin={data_n}
+ asej={data_n*ja} adej={data_n*ja} psej={data_n*jp+jq} pdej={data_n*jp+jq}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_main_en     main_en     vss {0.15f*wire_scale}
Cw_main_en_mid main_en_mid vss {0.15f*wire_scale}
Cw_main_off    main_off    vss {0.15f*wire_scale}
Cw_pre_off     pre_off     vss {0.15f*wire_scale}
Cw_post_off    post_off    vss {0.15f*wire_scale}
Cw_main_up     main_up     vss {0.15f*wire_scale}
Cw_main_down   main_down   vss {0.15f*wire_scale}
Cw_pre_up      pre_up      vss {0.15f*wire_scale}
Cw_pre_down    pre_down    vss {0.15f*wire_scale}
Cw_post_up     post_up     vss {0.15f*wire_scale}
Cw_post_down   post_down   vss {0.15f*wire_scale}

.ends tap_select
