* baira_sampler, hand-written
.subckt baira_sampler TOPP TOPN VCM VINN VRL BN TOP SIN SINB REF VDDA VSS

* top-plate drivers
* one pair of gate nets serves both sides, so the charge injected at the opening
* edge is common to TOPP and TOPN
* in power-down the top switches are on, so the devices that open them are the ones
* that leak, and they are long pmos and a narrow nmos
XTN1 ptop TOP VSS VSS sg13_lv_nmos w=2u l=0.13u
XTP1 ptop TOP VDDA VDDA sg13_lv_pmos w=3u l=0.3u
XTN2 ntop ptop VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTP2 ntop ptop VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* top-plate switches, top_switch row of sizing/tables/switch_sizes.csv
* the nmos is kept at 1 um because it leaks charge off a top plate that the range
* cycle holds near 0 V, and it adds little at 0.7 V
XSPN TOPP ntop VCM VSS sg13_lv_nmos w=1u l=0.13u
* each pmos is 7 fingers of 7 um, each finger is one extracted device, so fewer,
* wider fingers keep the converter's CPU down
XSPP1 TOPP ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSPP2 TOPP ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSPP3 TOPP ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSPP4 TOPP ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSPP5 TOPP ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSPP6 TOPP ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSPP7 TOPP ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSNN TOPN ntop VCM VSS sg13_lv_nmos w=1u l=0.13u
XSNP1 TOPN ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSNP2 TOPN ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSNP3 TOPN ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSNP4 TOPN ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSNP5 TOPN ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSNP6 TOPN ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u
XSNP7 TOPN ptop VCM VDDA sg13_lv_pmos w=7u l=0.13u

* n bottom-plate switches, bn_switch row of sizing/tables/switch_sizes.csv
* the pmos of the vinn gate is kept small because it is off at 0.2 V
* gates are the shared phases of baira_nonoverlap, which never overlap
* each 4 um nmos is one finger, one extracted device
XBSN BN SIN VINN VSS sg13_lv_nmos w=4u l=0.13u
XBSP BN SINB VINN VDDA sg13_lv_pmos w=1u l=0.13u
XBRN BN REF VRL VSS sg13_lv_nmos w=4u l=0.13u
.ends baira_sampler
