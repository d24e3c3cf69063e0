* strongarm latch of the baira comparator with its clock gate and output latch

.subckt baira_latch INP INN CLK LEN DEC VDDA VSS

* clock gate, lclk = len and not clk
* the nor keeps its output still while len is low, so a running clock draws nothing from vdda
* gates are the inv_0p5 rows of sizing/tables/inverter_delay.csv, the lclk driver is inv_1
* (34 ps into 10 fF at typical)
XLENN LENB LEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLENP LENB LEN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNORN1 GATE CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNORN2 GATE LENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNORP1 NORMID LENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XNORP2 GATE CLK NORMID VDDA sg13_lv_pmos w=2u l=0.13u
XGBN GATEB GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGBP GATEB GATE VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XLCN LCLK GATEB VSS VSS sg13_lv_nmos w=1u l=0.13u
XLCP LCLK GATEB VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* tail, stacked to cut its leakage in power-down, when the inputs sit at vdda
* drawn as four 2 um fingers, TAIL1 about TAIL in the middle and TAIL2 outside it
XTAIL1A TAIL LCLK TAILMID VSS sg13_lv_nmos w=2u l=0.13u
XTAIL1B TAIL LCLK TAILMID VSS sg13_lv_nmos w=2u l=0.13u
XTAIL2A TAILMID LCLK VSS VSS sg13_lv_nmos w=2u l=0.13u
XTAIL2B TAILMID LCLK VSS VSS sg13_lv_nmos w=2u l=0.13u

* input pair, wl 6 um2 for 2.3 mV pair sigma
* the latch alone then decides 0.1 mV in 2.2 ns, slow_cold rows of sizing/tables/latch_delay.csv,
* far inside the 10 ns budget line, so area goes to matching
* drawn as eight 1.5 um fingers a side in one common-centroid row, written as
* repeated instances like the extraction, because the kit's model gives a device
* written with ng less gate capacitance than the same fingers apart.
* the dummy finger at each end has gate, drain and source on TAIL, so lvs drops it
XINP1 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINP2 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINP3 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINP4 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINP5 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINP6 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINP7 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINP8 DIFFN INP TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN1 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN2 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN3 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN4 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN5 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN6 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN7 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u
XINN8 DIFFP INN TAIL VSS sg13_lv_nmos w=1.5u l=0.5u

* cross-coupled pairs, wl 2 um2 so they add less than the input pair to the offset
* 4 um each as two 2 um fingers
XNCN1 LATN LATP DIFFN VSS sg13_lv_nmos w=2u l=0.5u
XNCN2 LATN LATP DIFFN VSS sg13_lv_nmos w=2u l=0.5u
XNCP1 LATP LATN DIFFP VSS sg13_lv_nmos w=2u l=0.5u
XNCP2 LATP LATN DIFFP VSS sg13_lv_nmos w=2u l=0.5u
XPCN1 LATN LATP VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XPCN2 LATN LATP VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XPCP1 LATP LATN VDDA VDDA sg13_lv_pmos w=2u l=0.5u
XPCP2 LATP LATN VDDA VDDA sg13_lv_pmos w=2u l=0.5u

* reset
XRLN LATN LCLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRLP LATP LCLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRDN DIFFN LCLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XRDP DIFFP LCLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* output buffers
* both outputs sit high in reset, so the buffers load them equally whatever dec holds
XBSN SET LATN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBSP SET LATN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XBRN RESET LATP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBRP RESET LATP VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* output latch, nor pair holds dec through reset
XQN1 DEC RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQN2 DEC DECB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQP1 QMID RESET VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XQP2 DEC DECB QMID VDDA sg13_lv_pmos w=2u l=0.13u
XQBN1 DECB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQBN2 DECB DEC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQBP1 QBMID SET VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XQBP2 DECB DEC QBMID VDDA sg13_lv_pmos w=2u l=0.13u

.ends baira_latch
