* made-up core of one leaf used twice, once inside a parent, for sizing/core_wiring.py
.subckt baira_analog TOPP TOPN SMP VSS
XSAMPLER TOPP TOPN SMP VSS baira_sampler
XCOMP TOPN TOPP VSS baira_comparator
.ends baira_analog

.subckt baira_comparator INP INN VSS
XPRE INP INN OUTP VSS baira_sampler
CWIRE OUTP VSS 2f
.ends baira_comparator
