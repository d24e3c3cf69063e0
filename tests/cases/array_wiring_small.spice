* three bottom-plate nets of a made-up array extraction, for sizing/array_wiring.py
.subckt baira_cdac TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN VSS
Cw0 BP8 BP7 2e-15
Cw1 BP8 VSS 1.5f
Cw2 BP7 TOPP 500a
Cw3 TOPP TOPN 1p
XP8_0 TOPP BP8 cap_cmim w=2.53u l=2.53u
.ends baira_cdac
