* break-before-make
* a switch's drive is how far its gate has left the off level, the larger of
* nmos and pmos for a tg. of two switches on one node the smaller drive counts,
* and its peak over a run stays below the switches' threshold only when no two
* of them are on at once
.func tg_drive(ngate, pgate, supply) {max(ngate, supply - pgate)}
.func worst_pair(first, second, third) {max(max(min(first, second), min(first, third)), min(second, third))}
