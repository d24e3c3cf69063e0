* bench sources shared by the testbenches

* ibias feed: kit pmos output device on vdda, mirrored from an ideal 5 uA
* reference on its own rail, so the bias current is drawn from vdda and stops
* when the macro opens its pin
.subckt bench_ibias VDDA IBIAS VSS pin0=0
VRAIL rail VSS {vdd}
IREF gate VSS 5u
XMREF gate gate rail rail sg13_lv_pmos w=4u l=2u
XMOUT IBIAS gate VDDA VDDA sg13_lv_pmos w=4u l=2u
CPIN IBIAS VSS 1p ic={pin0}
.ends bench_ibias

* converter in its bench: the port table's source impedances, 12 MHz clock with
* 1 ns edges, 10 fF on every digital output
* pin0 is where a run with uic starts the ibias pin; a run that begins in
* power-down starts it at vdda, where the opened pin sits
.subckt bench_converter SIGNAL VINN_SRC PD_SRC MODE1_SRC MODE0_SRC VRH_SRC VRF_SRC VRL_SRC VCM_SRC
+ DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 RANGE VALID
+ VDDA VDDD VSS pin0=0
RINP SIGNAL vinp 1k
RINN VINN_SRC vinn 1k
RRH VRH_SRC vrh 100
RRF VRF_SRC vrf 100
RRL VRL_SRC vrl 100
RCM VCM_SRC vcm 100
VCLK clk_src VSS pulse(0 {vddd} 0 1n 1n {0.5/12e6-1n} {1/12e6})
RCLK clk_src clk 50
RPD PD_SRC pd 50
RMODE1 MODE1_SRC mode1 50
RMODE0 MODE0_SRC mode0 50
XIB VDDA ibias VSS bench_ibias pin0={pin0}
XADC VDDA VDDD VSS vinp vinn vrh vrf vrl vcm ibias clk pd mode1 mode0
+ DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 RANGE VALID baira_adc
CD11 DATA11 VSS 10f
CD10 DATA10 VSS 10f
CD9 DATA9 VSS 10f
CD8 DATA8 VSS 10f
CD7 DATA7 VSS 10f
CD6 DATA6 VSS 10f
CD5 DATA5 VSS 10f
CD4 DATA4 VSS 10f
CD3 DATA3 VSS 10f
CD2 DATA2 VSS 10f
CD1 DATA1 VSS 10f
CD0 DATA0 VSS 10f
CRANGE RANGE VSS 10f
CVALID VALID VSS 10f
.ends bench_converter
