.include $ROOT/spice/baira_analog.spice
.include $ROOT/spice/baira_digital.spice

.subckt baira_adc VDDA VDDD VSS VINP VINN VRH VRF VRL VCM IBIAS CLK PD RANGE_MODE1 RANGE_MODE0
+ DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 RANGE VALID
XANALOG VINP VINN VRH VRF VRL VCM IBIAS CLK SMP TOP
+ HI9 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 COARSE LEN PDA DEC VDDA VSS baira_analog
XLOGIC CLK PD DEC RANGE_MODE1 RANGE_MODE0 SMP TOP HI9 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 COARSE LEN PDA
+ DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 RANGE VALID
+ VDDD VSS baira_digital
.ends baira_adc
