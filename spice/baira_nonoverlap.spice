* baira_nonoverlap, hand-written
.subckt baira_nonoverlap SMP SIN SINB REF REFB VDDA VSS

* input inverter
XSMN smpb SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSMP smpb SMP VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u

* sampling phase
* waits for the n array's vrl gate and for the replica of the slowest bottom-plate
* reference gate, so no sampling switch closes before every reference switch is open
XENN1 sen smpb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENN2 sen REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENN3 sen rghi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENP1 senx smpb VDDA VDDA sg13_lv_pmos w=2u l=0.3u
XENP2 seny REF senx VDDA sg13_lv_pmos w=2u l=0.3u
XENP3 sen rghi seny VDDA sg13_lv_pmos w=2u l=0.3u

* shared sampling gates, sample_driver row of sizing/tables/switch_sizes.csv
* the turn-off devices carry every sampling gate at the bitswitch fan-out ratio, and
* the pmos gate rises one inverter ahead of the nmos gate falling
XDBN SINB sen VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XDBP SINB sen VDDA VDDA sg13_lv_pmos w=2.8u l=0.2u
XDIN SIN SINB VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XDIP SIN SINB VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u

* reference phase, waits until the shared nmos gate is low
XRFN1 ren SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRFN2 ren SIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRFP1 renx SMP VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XRFP2 ren SIN renx VDDA sg13_lv_pmos w=1u l=0.3u
XRBN REFB ren VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRBP REFB ren VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u
XRRN REF REFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRRP REF REFB VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* replica of the 256-unit group's vrefh gate path, nor3 pull-down, pmos gate
* inverter and nmos gate inverter, each loaded like that group
XPAN rahi REFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPAP rahi REFB VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u
XPPN rphi rahi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPPP rphi rahi VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
XPGN rghi rphi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPGP rghi rphi VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
* each load is three fingers of 2.57 um, the 10 nm grid's nearest to 7.7 um (7.71 um)
XPLP1 VDDA rphi VDDA VDDA sg13_lv_pmos w=2.57u l=0.13u
XPLP2 VDDA rphi VDDA VDDA sg13_lv_pmos w=2.57u l=0.13u
XPLP3 VDDA rphi VDDA VDDA sg13_lv_pmos w=2.57u l=0.13u
XPLN1 VSS rghi VSS VSS sg13_lv_nmos w=2.57u l=0.13u
XPLN2 VSS rghi VSS VSS sg13_lv_nmos w=2.57u l=0.13u
XPLN3 VSS rghi VSS VSS sg13_lv_nmos w=2.57u l=0.13u
.ends baira_nonoverlap
