* input preamplifier of the baira comparator

.subckt baira_preamp INP INN OUTP OUTN NBIAS VDDA VSS

* input pair
* wl 48 um2 each, 0.80 mV pair sigma against the 24 um2 budget line
* 15 uA at id/w 0.31 ua/um is gm/id 24, typical l=1u rows of sizing/tables/gmid_nmos.csv.
* the short wide device gives the gain that refers the latch's own noise down
* drawn as eight 6/1 um fingers a side in one common-centroid row and written as
* repeated instances, as the extraction has them. with ng the kit's model divides
* the gate fringe capacitance by ng and reads about 18% less input capacitance
XINP1 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINP2 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINP3 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINP4 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINP5 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINP6 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINP7 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINP8 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=1u
XINN1 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
XINN2 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
XINN3 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
XINN4 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
XINN5 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
XINN6 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
XINN7 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
XINN8 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=1u
* the end dummies have every terminal on TAIL, so LVS drops them and they are not written

* tail, six copies of the bias diode for 30 uA
XTAIL1 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL2 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL3 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL4 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL5 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL6 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* loads, 26.7 kOhm for a 0.4 V drop at 15 uA
* the drop leaves the pair 0.3 V of vds at slow_cold with the inputs at 0.7 V
XLOADP VDDA OUTP VSS rppd w=0.5u l=52u
XLOADN VDDA OUTN VSS rppd w=0.5u l=52u
* the dummy strips beside them have both ends on VDDA and are not written either

* band-limiting load
* 135 fF puts the pole near 40 MHz, which holds the noise with the latch's under the
* 120 uV budget line at fast_hot and still lets the outputs recover from a 0.6 V step in a half cycle
XBANDP OUTP VSS cap_cmim w=9.5u l=9.5u
XBANDN OUTN VSS cap_cmim w=9.5u l=9.5u

.ends baira_preamp
