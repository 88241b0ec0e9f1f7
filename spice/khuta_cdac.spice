* Units are cap_mim_m3_1 of 1.5 um x 1.5 um (5.4 fF nominal) with the top plate (c0)
* on TOP. Every weight is a tree of repeated unit instances, so each unit draws its
* own mismatch. Bottom plates carry 0.5 fF a unit of metal3 to substrate.

.subckt khuta_cdac TOP B8H B8T B8L B7H B7L B6H B6L B5H B5L B4H B4L B3H B3L B2H B2L B1H B1L B0 VSS

* C8, 256 units
* 32 units of the VREF half track the input during track, which offsets the
* attenuation of about 3.5% top-plate parasitics and keeps the reach above 1.01 V.
XH8A TOP B8H VSS khuta_cdac_u64
XH8B TOP B8H VSS khuta_cdac_u32
XT8 TOP B8T VSS khuta_cdac_u32
XL8 TOP B8L VSS khuta_cdac_u128

* C7 TO C1, SPLIT HALVES
XH7 TOP B7H VSS khuta_cdac_u64
XL7 TOP B7L VSS khuta_cdac_u64
XH6 TOP B6H VSS khuta_cdac_u32
XL6 TOP B6L VSS khuta_cdac_u32
XH5 TOP B5H VSS khuta_cdac_u16
XL5 TOP B5L VSS khuta_cdac_u16
XH4 TOP B4H VSS khuta_cdac_u8
XL4 TOP B4L VSS khuta_cdac_u8
XH3 TOP B3H VSS khuta_cdac_u4
XL3 TOP B3L VSS khuta_cdac_u4
XH2 TOP B2H VSS khuta_cdac_u2
XL2 TOP B2L VSS khuta_cdac_u2
XH1 TOP B1H VSS khuta_cdac_u1
XL1 TOP B1L VSS khuta_cdac_u1

* C0 AND DUMMY
XC0 TOP B0 VSS khuta_cdac_u1
XDM TOP VSS VSS khuta_cdac_u1

* Top-plate routing over the 512-unit array, estimated
CTW TOP VSS 40f
.ends

.subckt khuta_cdac_u1 TOP BOT VSS
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
CW BOT VSS 0.5f
.ends

.subckt khuta_cdac_u2 TOP BOT VSS
XA TOP BOT VSS khuta_cdac_u1
XB TOP BOT VSS khuta_cdac_u1
.ends

.subckt khuta_cdac_u4 TOP BOT VSS
XA TOP BOT VSS khuta_cdac_u2
XB TOP BOT VSS khuta_cdac_u2
.ends

.subckt khuta_cdac_u8 TOP BOT VSS
XA TOP BOT VSS khuta_cdac_u4
XB TOP BOT VSS khuta_cdac_u4
.ends

.subckt khuta_cdac_u16 TOP BOT VSS
XA TOP BOT VSS khuta_cdac_u8
XB TOP BOT VSS khuta_cdac_u8
.ends

.subckt khuta_cdac_u32 TOP BOT VSS
XA TOP BOT VSS khuta_cdac_u16
XB TOP BOT VSS khuta_cdac_u16
.ends

.subckt khuta_cdac_u64 TOP BOT VSS
XA TOP BOT VSS khuta_cdac_u32
XB TOP BOT VSS khuta_cdac_u32
.ends

.subckt khuta_cdac_u128 TOP BOT VSS
XA TOP BOT VSS khuta_cdac_u64
XB TOP BOT VSS khuta_cdac_u64
.ends
