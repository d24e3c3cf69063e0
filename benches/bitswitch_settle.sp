baira bitswitches: bottom-plate settling of every drawn size with its own group's load

* each size drives its group's units as one cap_cmim from BP to a top plate held
* at vcm, with the side chosen for the same capacitance as the units (area and
* perimeter), plus the group's bottom-plate wiring as a plain capacitor. the
* wiring is the wiring_ff column of sizing/tables/bottom_plate_wiring.csv, every
* capacitance of the group's net in the drawn array's extraction; the unit group
* takes BP0, the larger of BP0 and BPD

.param start=100n step=300n gap=150n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench sources and their impedances; vrefh at the coarse level, its 200 Ohm
* standing for the reference source and the reference selector's switch
VINPS vinps 0 0.575
RINP vinps vinp 1k
VREFHS vrefhs 0 1.0
RREFH vrefhs vrefh 200
VRLS vrls 0 0.2
RRL vrls vrl 100
VTOP top 0 0.7

* reference phase: sampling gates off, reference enable low
VSIN sin 0 0
VSINB sinb 0 {vdd}
VREFB refb 0 0

* hi of each size from its own kit buffer, one size after another:
* up at start + k step, down a gap later
VH256 hs256 0 PWL(0 0 {start} 0 {start+1n} {vddd} {start+gap} {vddd} {start+gap+1n} 0)
VH128 hs128 0 PWL(0 0 {start+step} 0 {start+step+1n} {vddd} {start+step+gap} {vddd} {start+step+gap+1n} 0)
VH64 hs64 0 PWL(0 0 {start+2*step} 0 {start+2*step+1n} {vddd} {start+2*step+gap} {vddd} {start+2*step+gap+1n} 0)
VH32 hs32 0 PWL(0 0 {start+3*step} 0 {start+3*step+1n} {vddd} {start+3*step+gap} {vddd} {start+3*step+gap+1n} 0)
VH16 hs16 0 PWL(0 0 {start+4*step} 0 {start+4*step+1n} {vddd} {start+4*step+gap} {vddd} {start+4*step+gap+1n} 0)
VH8 hs8 0 PWL(0 0 {start+5*step} 0 {start+5*step+1n} {vddd} {start+5*step+gap} {vddd} {start+5*step+gap+1n} 0)
VH4 hs4 0 PWL(0 0 {start+6*step} 0 {start+6*step+1n} {vddd} {start+6*step+gap} {vddd} {start+6*step+gap+1n} 0)
VH2 hs2 0 PWL(0 0 {start+7*step} 0 {start+7*step+1n} {vddd} {start+7*step+gap} {vddd} {start+7*step+gap+1n} 0)
VH1 hs1 0 PWL(0 0 {start+8*step} 0 {start+8*step+1n} {vddd} {start+8*step+gap} {vddd} {start+8*step+gap+1n} 0)
RH256 hs256 ha256 50
RH128 hs128 ha128 50
RH64 hs64 ha64 50
RH32 hs32 ha32 50
RH16 hs16 ha16 50
RH8 hs8 ha8 50
RH4 hs4 ha4 50
RH2 hs2 ha2 50
RH1 hs1 ha1 50
XB256 hi256 ha256 vddd 0 sg13g2_buf_1
XB128 hi128 ha128 vddd 0 sg13g2_buf_1
XB64 hi64 ha64 vddd 0 sg13g2_buf_1
XB32 hi32 ha32 vddd 0 sg13g2_buf_1
XB16 hi16 ha16 vddd 0 sg13g2_buf_1
XB8 hi8 ha8 vddd 0 sg13g2_buf_1
XB4 hi4 ha4 vddd 0 sg13g2_buf_1
XB2 hi2 ha2 vddd 0 sg13g2_buf_1
XB1 hi1 ha1 vddd 0 sg13g2_buf_1

* switches
XU256 bp256 vinp vrefh vrl sin sinb refb hi256 vdda 0 baira_bitswitch_u256
XU128 bp128 vinp vrefh vrl sin sinb refb hi128 vdda 0 baira_bitswitch_u128
XU64 bp64 vinp vrefh vrl sin sinb refb hi64 vdda 0 baira_bitswitch_u64
XU32 bp32 vinp vrefh vrl sin sinb refb hi32 vdda 0 baira_bitswitch_u32
XU16 bp16 vinp vrefh vrl sin sinb refb hi16 vdda 0 baira_bitswitch_u16
XU8 bp8 vinp vrefh vrl sin sinb refb hi8 vdda 0 baira_bitswitch_u8
XU4 bp4 vinp vrefh vrl sin sinb refb hi4 vdda 0 baira_bitswitch_u4
XU2 bp2 vinp vrefh vrl sin sinb refb hi2 vdda 0 baira_bitswitch_u2
XU1 bp1 vinp vrefh vrl sin sinb refb hi1 vdda 0 baira_bitswitch_u1

* group loads: units, then wiring in fF (BP8, BP7, ..., BP0)
XC256 top bp256 cap_cmim w=41.27u l=41.27u
XC128 top bp128 cap_cmim w=29.17u l=29.17u
XC64 top bp64 cap_cmim w=20.61u l=20.61u
XC32 top bp32 cap_cmim w=14.56u l=14.56u
XC16 top bp16 cap_cmim w=10.28u l=10.28u
XC8 top bp8 cap_cmim w=7.25u l=7.25u
XC4 top bp4 cap_cmim w=5.11u l=5.11u
XC2 top bp2 cap_cmim w=3.6u l=3.6u
XC1 top bp1 cap_cmim w=2.53u l=2.53u
CW256 bp256 0 1041.8f
CW128 bp128 0 834.7f
CW64 bp64 0 756.9f
CW32 bp32 0 526.2f
CW16 bp16 0 245.9f
CW8 bp8 0 156.7f
CW4 bp4 0 98.5f
CW2 bp2 0 70.2f
CW1 bp1 0 34.1f

.control
save v(vddd) v(bp256) v(bp128) v(bp64) v(bp32) v(bp16) v(bp8) v(bp4) v(bp2) v(bp1)
+ v(hi256) v(hi128) v(hi64) v(hi32) v(hi16) v(hi8) v(hi4) v(hi2) v(hi1)
tran 0.1n 2.8u 0 0.5n

* settled is the last time the plate is more than 1/4 fine LSB from its final
* value, its mean over the last 5 ns before the next size switches
let limit = 195.3e-6 / 4
meas tran supply find v(vddd) at=1n
let half = supply / 2
let k = 0
foreach n 256 128 64 32 16 8 4 2 1
  let up = 100e-9 + k * 300e-9
  let down = up + 150e-9
  let up_end = up + 145e-9
  let up_mean = up + 140e-9
  let down_end = down + 145e-9
  let down_mean = down + 140e-9

  meas tran up_edge_$n when v(hi$n)=$&half rise=1
  meas tran up_final_$n avg v(bp$n) from=$&up_mean to=$&up_end
  let deviation = abs(v(bp$n) - up_final_$n)
  meas tran up_last_$n when deviation=$&limit cross=last from=$&up to=$&up_end

  meas tran down_edge_$n when v(hi$n)=$&half fall=1
  meas tran down_final_$n avg v(bp$n) from=$&down_mean to=$&down_end
  let deviation = abs(v(bp$n) - down_final_$n)
  meas tran down_last_$n when deviation=$&limit cross=last from=$&down to=$&down_end

  let rising = up_last_$n - up_edge_$n
  let falling = down_last_$n - down_edge_$n
  set name = "settle_u$n"
  let {$name}_ns = 1e9 * ((rising + falling) / 2 + abs(rising - falling) / 2)
  print {$name}_ns
  let k = k + 1
end
.endc

.end
