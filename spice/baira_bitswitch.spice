* baira_bitswitch, hand-written
* widths are set at the instance from the unit rows of sizing/tables/switch_sizes.csv
* (wn_in, wp_in from sample_tg_unit, wn_hi, wp_hi from refh_tg_unit, wn_lo from
* vrl_nmos_unit, each times the group's units with the minimum_width floor), one row
* a group in sizing/tables/bitswitch_groups.csv; wd is the turn-off driver width
.subckt baira_bitswitch BP VINP VREFH VRL SMP HI VDDA VSS
+ wn_in=0.3u wp_in=0.3u wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u

* input inverters
* logic nmos at minimum length leaks least (switch_leakage.csv, fast_hot), pmos at 0.3 um
XSMPN smpb SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSMPP smpb SMP VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XHIN hib HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHIP hib HI VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u

* decode, low when the switch is wanted
XNHN1 nhi smpb nhix VSS sg13_lv_nmos w=0.3u l=0.13u
XNHN2 nhix HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNHP1 nhi smpb VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XNHP2 nhi HI VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XNLN1 nlo smpb nlox VSS sg13_lv_nmos w=0.3u l=0.13u
XNLN2 nlox hib VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNLP1 nlo smpb VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XNLP2 nlo hib VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u

* break-before-make
* each enable waits until the nmos gates of the other two switches are low, and
* their pmos gates rise one inverter earlier
XAIN1 ain smpb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAIN2 ain ghi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAIN3 ain glo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAIP1 ainx smpb VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XAIP2 ainy ghi ainx VDDA sg13_lv_pmos w=1u l=0.3u
XAIP3 ain glo ainy VDDA sg13_lv_pmos w=1u l=0.3u
XAHN1 ahi nhi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHN2 ahi gin VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHN3 ahi glo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XAHP1 ahix nhi VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XAHP2 ahiy gin ahix VDDA sg13_lv_pmos w=1u l=0.3u
XAHP3 ahi glo ahiy VDDA sg13_lv_pmos w=1u l=0.3u
XALN1 alo nlo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XALN2 alo gin VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XALN3 alo ghi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XALP1 alox nlo VDDA VDDA sg13_lv_pmos w=1u l=0.3u
XALP2 aloy gin alox VDDA sg13_lv_pmos w=1u l=0.3u
XALP3 alo ghi aloy VDDA sg13_lv_pmos w=1u l=0.3u

* gate drivers
* only the devices that turn a switch off are sized by wd; the turn-on devices stay
* small, which slows the make edge and leaves less leakage in power-down
XDIN1 pin ain VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDIP1 pin ain VDDA VDDA sg13_lv_pmos w={2*wd} l=0.2u
XDIN2 gin pin VSS VSS sg13_lv_nmos w={wd} l=0.13u
XDIP2 gin pin VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
XDHN1 phi ahi VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDHP1 phi ahi VDDA VDDA sg13_lv_pmos w={2*wd} l=0.2u
XDHN2 ghi phi VSS VSS sg13_lv_nmos w={wd} l=0.13u
XDHP2 ghi phi VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
XDLN1 plo alo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDLP1 plo alo VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u
XDLN2 glo plo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDLP2 glo plo VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* switches, fingers of 2 to 4 um
XSIN BP gin VINP VSS sg13_lv_nmos w={wn_in} l=0.13u ng={max(1,floor(wn_in/2e-6))}
XSIP BP pin VINP VDDA sg13_lv_pmos w={wp_in} l=0.13u ng={max(1,floor(wp_in/2e-6))}
XSHN BP ghi VREFH VSS sg13_lv_nmos w={wn_hi} l=0.13u ng={max(1,floor(wn_hi/2e-6))}
XSHP BP phi VREFH VDDA sg13_lv_pmos w={wp_hi} l=0.13u ng={max(1,floor(wp_hi/2e-6))}
XSLN BP glo VRL VSS sg13_lv_nmos w={wn_lo} l=0.13u ng={max(1,floor(wn_lo/2e-6))}
.ends baira_bitswitch
