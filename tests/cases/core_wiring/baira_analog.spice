* made-up flat core extraction for sizing/core_wiring.py
.subckt baira_analog TOPP TOPN SMP VSS
X0 TOPP SMP TOPN VSS sg13_lv_pmos w=1u l=0.13u
X1 TOPN xcomp_outp TOPP VSS sg13_lv_pmos w=1u l=0.13u
C0 TOPP SMP 0.12f
C1 TOPN SMP 40a
C2 TOPP VSS 30f
C3 TOPN VSS
+ 25f
C4 TOPN xcomp_outp 0.05f
C5 TOPP xcomp_outp 0.3f
C6 xsampler_inner TOPP 1f
C7 xcomp_xpre_inner TOPN 1f
C8 TOPP TOPN 2f
.ends baira_analog
