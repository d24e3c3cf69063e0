* baira_refsel, hand-written
.subckt baira_refsel VREFH VRH VRF COARSE VDDA VSS

* break-before-make
* the vrh side reports its state from hon, the inverse of its pmos gate, so the vrf
* nmos waits until that gate is high
XCBN cb COARSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCBP cb COARSE VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XAHN1 ah cb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHN2 ah gf VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHP1 ahx cb VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XAHP2 ah gf ahx VDDA sg13_lv_pmos w=1u l=0.3u
XAFN1 af COARSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAFN2 af hon VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAFP1 afx COARSE VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XAFP2 af hon afx VDDA sg13_lv_pmos w=1u l=0.3u

* gate drivers
* the turn-on devices are small, to leak less in power-down
XDHN1 ph ah VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDHP1 ph ah VDDA VDDA sg13_lv_pmos w=2u l=0.2u
XDHN2 hon ph VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDHP2 hon ph VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XDFN1 pf af VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDFP1 pf af VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XDFN2 gf pf VSS VSS sg13_lv_nmos w=1u l=0.13u
XDFP2 gf pf VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* switches, refsel_vrh and refsel_vrf rows of sizing/tables/switch_sizes.csv
* near 100 ohm each at slow_cold, because each carries every group
* 4 and 3 fingers of 8 um, each finger is one extracted device, so fewer, wider fingers keep
* the converter's CPU down
XSH1 VREFH ph VRH VDDA sg13_lv_pmos w=8u l=0.13u
XSH2 VREFH ph VRH VDDA sg13_lv_pmos w=8u l=0.13u
XSH3 VREFH ph VRH VDDA sg13_lv_pmos w=8u l=0.13u
XSH4 VREFH ph VRH VDDA sg13_lv_pmos w=8u l=0.13u
XSF1 VREFH gf VRF VSS sg13_lv_nmos w=8u l=0.13u
XSF2 VREFH gf VRF VSS sg13_lv_nmos w=8u l=0.13u
XSF3 VREFH gf VRF VSS sg13_lv_nmos w=8u l=0.13u
.ends baira_refsel
