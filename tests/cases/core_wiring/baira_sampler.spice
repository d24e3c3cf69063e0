* made-up leaf extraction for sizing/core_wiring.py
.subckt baira_sampler A B G VSS
X0 A G B VSS sg13_lv_pmos w=1u l=0.13u
C0 A G 50a
C1 B G 0.04f
C2 A VSS 10f
C3 B VSS 12f
C4 inner A 1f
.ends baira_sampler
