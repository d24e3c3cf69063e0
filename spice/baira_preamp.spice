* input preamplifier of the baira comparator

.subckt baira_preamp INP INN OUTP OUTN NBIAS VDDA VSS

* input pair, wl 32 um2 each for 0.98 mV pair sigma (budget 24 um2 or more)
* 5 uA each at id/w 0.31 ua/um, gm/id 21.5 at l=2u, typical row of sizing/tables/gmid_nmos.csv
XINP OUTN INP TAIL VSS sg13_lv_nmos w=16u l=2u
XINN OUTP INN TAIL VSS sg13_lv_nmos w=16u l=2u

* tail, two copies of the bias diode for 10 uA
XTAIL1 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u
XTAIL2 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* loads, 80 kOhm for a gain of 8.5 with gm 107 uS
XLOADP VDDA OUTP VSS rppd w=0.5u l=153u
XLOADN VDDA OUTN VSS rppd w=0.5u l=153u

* band-limiting load, 60 fF with the latch input and the resistor for a 6 ns pole
* (noise bandwidth 40 MHz for about 100 uV rms at the input)
XBANDP OUTP VSS cap_cmim w=6.3u l=6.3u
XBANDN OUTN VSS cap_cmim w=6.3u l=6.3u

.ends baira_preamp
