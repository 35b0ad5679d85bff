* ============================================================================
* fathar_reset.spice    Power-on reset comparator with hysteresis
* ============================================================================
.subckt fathar_reset VRECT VSS VREG VREF IBIAS READY PD PG

* ----------------------------------------------------------------------------
* Power-down complement
* ----------------------------------------------------------------------------
XMDP  PDB   PD    VRECT VRECT sg13_hv_pmos w=1u   l=0.4u        $ logic
XMDN  PDB   PD    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u       $ logic

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMB1  IBIAS IBIAS VRECT VRECT sg13_hv_pmos w=20u  l=0.5u ng=4   $ W/L 40, keeps IBIAS above 0.4 V at 1.05 V
XMB2  NB    IBIAS VRECT VRECT sg13_hv_pmos w=5u   l=0.5u        $ quarter of MB1, 50 nA
XMB3  NB    NB    VSS   VSS   sg13_hv_nmos w=1u   l=2u          $ NMOS mirror unit
XMB4  IBIAS PDB   VRECT VRECT sg13_hv_pmos w=1u   l=0.4u        $ switch
XMB5  NB    PD    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u       $ switch

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* TAP drives the diode side. When VRECT sags until M2 runs out of headroom,
* the tail current moves into M1 and the comparator reports VREG low.
XMT   TAIL  NB    VSS   VSS   sg13_hv_nmos w=8u   l=2u   ng=2   $ eight units, 400 nA for a fast falling edge
XM1   C1    VREF  TAIL  VSS   sg13_hv_nmos w=4u   l=1u          $ weak inversion, 4 um2 for matching
XM2   D4    TAP   TAIL  VSS   sg13_hv_nmos w=4u   l=1u          $ matched to M1
XM3   C1    D4    VRECT VRECT sg13_hv_pmos w=4u   l=0.75u       $ W/L 5, leaves M2 its VDS at 1.05 V
XM4   D4    D4    VRECT VRECT sg13_hv_pmos w=4u   l=0.75u       $ matched to M3
XM5   BAD   C1    VRECT VRECT sg13_hv_pmos w=3u   l=0.4u        $ trips close to VRECT, so C1 swings little
XMS   BAD   NB    VSS   VSS   sg13_hv_nmos w=1u   l=2u          $ one unit, 50 nA
XMP   BAD   PDB   VRECT VRECT sg13_hv_pmos w=1u   l=0.4u        $ switch
XMIP  GOOD  BAD   VRECT VRECT sg13_hv_pmos w=1u   l=0.4u        $ logic
XMIN  GOOD  BAD   VSS   VSS   sg13_hv_nmos w=1u   l=0.45u       $ logic

* ----------------------------------------------------------------------------
* Gating
* ----------------------------------------------------------------------------
XMAP1 PGB   GOOD  VRECT VRECT sg13_hv_pmos w=1u   l=0.4u        $ logic
XMAP2 PGB   READY VRECT VRECT sg13_hv_pmos w=1u   l=0.4u        $ logic
XMAP3 PGB   PDB   VRECT VRECT sg13_hv_pmos w=1u   l=0.4u        $ logic
XMAN1 PGB   GOOD  NA1   VSS   sg13_hv_nmos w=2u   l=0.45u       $ three in series, doubled
XMAN2 NA1   READY NA2   VSS   sg13_hv_nmos w=2u   l=0.45u       $ three in series, doubled
XMAN3 NA2   PDB   VSS   VSS   sg13_hv_nmos w=2u   l=0.45u       $ three in series, doubled

* ----------------------------------------------------------------------------
* Output on VREG
* ----------------------------------------------------------------------------
XMOP  PG    PGB   VREG  VREG  sg13_hv_pmos w=4u   l=0.4u        $ pulls PG up from VREG down to 0.9 V
XMON  PG    PGB   VSS   VSS   sg13_hv_nmos w=2u   l=0.45u       $ logic

* ----------------------------------------------------------------------------
* Divider and hysteresis
* ----------------------------------------------------------------------------
* Twenty-seven equal units of about 325 kOhm. While PG is low, MH shorts the
* eight bottom units and PG rises at VREG = VREF x 19/16 (0.95 V). Once PG is
* high it falls at VREG = VREF x 27/24 (0.90 V). The falling threshold sits
* above 0.87 V because a carrier-loss sag moves VREG at about 0.4 V/us.
XRD01 VREG  ND01  VSS   rhigh w=0.5u l=110u                     $ unit
XRD02 ND01  ND02  VSS   rhigh w=0.5u l=110u                     $ unit
XRD03 ND02  TAP   VSS   rhigh w=0.5u l=110u                     $ unit
XRD04 TAP   ND04  VSS   rhigh w=0.5u l=110u                     $ unit
XRD05 ND04  ND05  VSS   rhigh w=0.5u l=110u                     $ unit
XRD06 ND05  ND06  VSS   rhigh w=0.5u l=110u                     $ unit
XRD07 ND06  ND07  VSS   rhigh w=0.5u l=110u                     $ unit
XRD08 ND07  ND08  VSS   rhigh w=0.5u l=110u                     $ unit
XRD09 ND08  ND09  VSS   rhigh w=0.5u l=110u                     $ unit
XRD10 ND09  ND10  VSS   rhigh w=0.5u l=110u                     $ unit
XRD11 ND10  ND11  VSS   rhigh w=0.5u l=110u                     $ unit
XRD12 ND11  ND12  VSS   rhigh w=0.5u l=110u                     $ unit
XRD13 ND12  ND13  VSS   rhigh w=0.5u l=110u                     $ unit
XRD14 ND13  ND14  VSS   rhigh w=0.5u l=110u                     $ unit
XRD15 ND14  ND15  VSS   rhigh w=0.5u l=110u                     $ unit
XRD16 ND15  ND16  VSS   rhigh w=0.5u l=110u                     $ unit
XRD17 ND16  ND17  VSS   rhigh w=0.5u l=110u                     $ unit
XRD18 ND17  ND18  VSS   rhigh w=0.5u l=110u                     $ unit
XRD19 ND18  HYS   VSS   rhigh w=0.5u l=110u                     $ unit
XRD20 HYS   ND20  VSS   rhigh w=0.5u l=110u                     $ unit
XRD21 ND20  ND21  VSS   rhigh w=0.5u l=110u                     $ unit
XRD22 ND21  ND22  VSS   rhigh w=0.5u l=110u                     $ unit
XRD23 ND22  ND23  VSS   rhigh w=0.5u l=110u                     $ unit
XRD24 ND23  ND24  VSS   rhigh w=0.5u l=110u                     $ unit
XRD25 ND24  ND25  VSS   rhigh w=0.5u l=110u                     $ unit
XRD26 ND25  ND26  VSS   rhigh w=0.5u l=110u                     $ unit
XRD27 ND26  VSS   VSS   rhigh w=0.5u l=110u                     $ unit
XMH   HYS   PGB   VSS   VSS   sg13_hv_nmos w=2u   l=0.45u       $ Ron in kOhm against 2.6 MOhm

* ----------------------------------------------------------------------------
* Tap capacitors
* ----------------------------------------------------------------------------
* CT makes the divider follow a fast VREG edge instead of lagging by tens of
* millivolts. CV pulls TAP down while VRECT falls, so a carrier-loss sag is
* reported before VREG follows VRECT down. A rising VRECT lifts TAP the same
* way, which brings PG forward by about 20 mV of VREG on a 20 us supply ramp.
XCT   VREG  TAP   cap_cmim w=38u  l=38u                         $ about 2.2 pF, eight times the rest of the TAP capacitance
XCV   VRECT TAP   cap_cmim w=11u  l=11u                         $ about 180 fF, about 25 mV of lead at 0.4 V/us

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWTAP TAP   VSS   3f
CWHYS HYS   VSS   3f
CWNB  NB    VSS   2f
CWT   TAIL  VSS   2f
CWC1  C1    VSS   2f
CWD4  D4    VSS   2f
CWBAD BAD   VSS   2f
CWGD  GOOD  VSS   2f
CWPGB PGB   VSS   3f
CWPDB PDB   VSS   2f
CWIB  IBIAS VSS   2f

.ends fathar_reset
