* ==============================================================================
* block.sp
* Two-level netlist for the threshold draw tests
* ==============================================================================

.subckt pair a y vdd vss size=1
N1 y a vss vss nmos_lvt l=21n nfin=2
N2 y a vdd vdd pmos_lvt l=21n
+ nfin=2
.ends pair

.subckt block a y vdd vss
* two pairs and a kit cell
Xfirst a m vdd vss pair
Xsecond m y vdd vss
+ pair size=2
Xbuffer m b vdd vss BUF_ASAP7_test
.ends block

.subckt BUF_ASAP7_test a y vdd vss
N1 y a vss vss nmos_lvt l=21n nfin=2
.ends BUF_ASAP7_test

.subckt spare a y vdd vss
N1 y a vss vss nmos_lvt l=21n nfin=2
.ends spare
