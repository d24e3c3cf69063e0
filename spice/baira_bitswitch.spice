* baira_bitswitch, hand-written
* widths are set at the instance from the unit rows of sizing/tables/switch_sizes.csv
* (wn_in, wp_in from sample_tg_unit, wn_hi, wp_hi from refh_tg_unit, wn_lo from
* vrl_nmos_unit, each times the group's units with the minimum_width floor), one row
* a group in sizing/tables/bitswitch_groups.csv; wd is the turn-off driver width
.subckt baira_bitswitch BP VINP VREFH VRL SIN SINB REFB HI VDDA VSS
+ wn_in=0.3u wp_in=0.3u wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u

* the sampling gates are the shared nets of baira_nonoverlap, which holds REFB high
* from before they close until after they open, so only the vrefh and vrl switches
* are interlocked here

* input inverter
* logic nmos at minimum length leaks least (switch_leakage.csv, fast_hot), pmos at 0.3 um
XHIN hib HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHIP hib HI VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u

* vrefh enable, waits for the vrl gate
XAHN1 ahi REFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHN2 ahi hib VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHN3 ahi glo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHP1 ahix REFB VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XAHP2 ahiy hib ahix VDDA sg13_lv_pmos w=1u l=0.3u
XAHP3 ahi glo ahiy VDDA sg13_lv_pmos w=1u l=0.3u

* vrl gate, a nor that waits for the vrefh nmos gate, which falls after the pmos
* gate has risen; its series pmos give the slow make edge
XGLN1 glo REFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGLN2 glo HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGLN3 glo ghi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGLP1 glox REFB VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XGLP2 gloy HI glox VDDA sg13_lv_pmos w=1u l=0.3u
XGLP3 glo ghi gloy VDDA sg13_lv_pmos w=1u l=0.3u

* vrefh gate drivers, only the turn-off devices sized by wd
XDHN1 phi ahi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDHP1 phi ahi VDDA VDDA sg13_lv_pmos w={2*wd} l=0.2u
XDHN2 ghi phi VSS VSS sg13_lv_nmos w={wd} l=0.13u
XDHP2 ghi phi VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* switches, fingers of 2 to 4 um
XSIN BP SIN VINP VSS sg13_lv_nmos w={wn_in} l=0.13u ng={max(1,floor(wn_in/2e-6))}
XSIP BP SINB VINP VDDA sg13_lv_pmos w={wp_in} l=0.13u ng={max(1,floor(wp_in/2e-6))}
XSHN BP ghi VREFH VSS sg13_lv_nmos w={wn_hi} l=0.13u ng={max(1,floor(wn_hi/2e-6))}
XSHP BP phi VREFH VDDA sg13_lv_pmos w={wp_hi} l=0.13u ng={max(1,floor(wp_hi/2e-6))}
XSLN BP glo VRL VSS sg13_lv_nmos w={wn_lo} l=0.13u ng={max(1,floor(wn_lo/2e-6))}
.ends baira_bitswitch
