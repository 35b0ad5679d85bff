* ============================================================================
* fathar_reference.spice    Self-biased MOS reference with trim and bias
* ============================================================================
.subckt fathar_reference VRECT VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XMPDP PDB   PD    VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMPDN PDB   PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic
XMT3P TB3   TRIM3 VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMT3N TB3   TRIM3 VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic
XMT2P TB2   TRIM2 VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMT2N TB2   TRIM2 VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic
XMT1P TB1   TRIM1 VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMT1N TB1   TRIM1 VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic
XMT0P TB0   TRIM0 VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMT0N TB0   TRIM0 VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* The self-biased loop settles with a time constant near 0.2 us at 200 nA,
* set mostly by the gate area on VNG. Longer devices improve line rejection
* but slow the start-up in proportion.
XMP1  VPG   VPG   VRECT VRECT sg13_hv_pmos w=4u   l=2u        $ weak inversion at 200 nA, small VPG load
XMP2  VNG   VPG   VRECT VRECT sg13_hv_pmos w=4u   l=2u        $ matched to MP1
XMN1  VNG   VNG   VSS   VSS   sg13_hv_nmos w=8u   l=4u        $ unit device, weak inversion at 200 nA
XMN2  VPG   VNG   NR    VSS   sg13_hv_nmos w=64u  l=4u  ng=8  $ eight units; L=4u keeps DIBL low
XR1A  NR    NQ    VSS   rhigh w=0.5u l=80u                    $ about 240 kOhm, sets 200 nA
XR1B  NQ    VSS   VSS   rppd  w=0.5u l=80u                    $ about 40 kOhm, tilts the current's tempco

* ----------------------------------------------------------------------------
* Output branch and trim
* ----------------------------------------------------------------------------
* VREF = VGS(MN3) + I x R2. The trim adds binary segments to R2; a high TRIM
* bit opens its switch, so VREF rises with the code.
XMP3  VREF  VPG   VRECT VRECT sg13_hv_pmos w=4u   l=2u        $ matched to MP1
XMN3  VREF  VREF  N3    VSS   sg13_hv_nmos w=2u   l=2u        $ CTAT part of VREF, small for slew
XR2   N3    NT0   VSS   rhigh w=0.5u l=131u                   $ PTAT part of VREF at code 0
XRT0  NT0   NT1   VSS   rhigh w=0.5u l=9.5u                   $ one LSB, about 1.1% of VREF
XRT1  NT1   NT2   VSS   rhigh w=0.5u l=19u                    $ two LSB
XRT2  NT2   NT3   VSS   rhigh w=0.5u l=38u                    $ four LSB
XRT3  NT3   VSS   VSS   rhigh w=0.5u l=76u                    $ eight LSB
XMS0  NT0   TB0   NT1   VSS   sg13_hv_nmos w=5u   l=0.5u      $ Ron a few kOhm against 28 kOhm a LSB
XMS1  NT1   TB1   NT2   VSS   sg13_hv_nmos w=5u   l=0.5u      $ as MS0
XMS2  NT2   TB2   NT3   VSS   sg13_hv_nmos w=5u   l=0.5u      $ as MS0
XMS3  NT3   TB3   VSS   VSS   sg13_hv_nmos w=5u   l=0.5u      $ as MS0

* ----------------------------------------------------------------------------
* Bias sinks
* ----------------------------------------------------------------------------
XMBL  IBLDO VNG   VSS   VSS   sg13_hv_nmos w=5.3u l=2u        $ 200 nA; short L to save VNG load
XMBR  IBRST VNG   VSS   VSS   sg13_hv_nmos w=5.3u l=2u        $ 200 nA; short L to save VNG load

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* T is high while the core is off. The NAND of T and PDB then kicks VNG up
* and VPG down until the copy in MSD pulls T low near the final VNG. The
* pull-up on T is open during the kick and shut off for good once X has
* charged, so it costs no current in operation.
XMSU1 NU    X     VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ switch, open once X is high
XMSU2 NV    KICKB NU    VRECT sg13_hv_pmos w=0.5u l=0.5u      $ switch, open during the kick
XMSU3 T     VSS   NV    VRECT sg13_hv_pmos w=0.5u l=60u       $ weak, so MSD always wins at 2.2 V
XMSD  T     VNG   VSS   VSS   sg13_hv_nmos w=12u  l=0.5u      $ strong copy of MN1, ends the kick early
XMKP1 KICK  T     VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMKP2 KICK  PDB   VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMKN1 KICK  T     NK    VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic
XMKN2 NK    PDB   VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic
XMKIP KICKB KICK  VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum logic
XMKIN KICKB KICK  VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum logic
XMSI  NKI   KICK  VRECT VRECT sg13_hv_pmos w=1u   l=0.5u      $ switch, small against RKI
XRKI  NKI   VNG   VSS   rhigh w=0.5u l=110u                   $ kick current 2 to 8 uA over corners
XMSJ  VPG   KICKB NKJ   VSS   sg13_hv_nmos w=1u   l=0.5u      $ switch, small against RKJ
XRKJ  NKJ   VSS   VSS   rhigh w=0.5u l=500u                   $ keeps VPG from floating up meanwhile

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------
XMPG  VPG   PDB   VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u      $ minimum, holds a gate node
XMNG  VNG   PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum, holds a gate node
XMRF  VREF  PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ minimum, holds a gate node

* ----------------------------------------------------------------------------
* Settled flag
* ----------------------------------------------------------------------------
* X integrates half the core current once T has fallen, so READY follows the
* core's own start with a delay of about C_X x 0.6 VRECT / 100 nA.
XMRC  X     VPG   VRECT VRECT sg13_hv_pmos w=2u   l=2u        $ half of MP1
XMRT  X     T     VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ holds X low while T is high
XMRP  X     PD    VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u      $ clears X in power-down
XCX   X     VSS   cap_cmim w=8u l=8u                          $ about 100 fF, sets the delay
XMI1P Y     X     VRECT VRECT sg13_hv_pmos w=1u   l=0.5u      $ strong, keeps READY low at low VRECT
XMI1N Y     X     VSS   VSS   sg13_hv_nmos w=0.5u l=4u        $ weak, limits crowbar on the slow edge
XMI2P READY Y     VRECT VRECT sg13_hv_pmos w=1u   l=1u        $ output driver
XMI2N READY Y     VSS   VSS   sg13_hv_nmos w=1u   l=0.5u      $ output driver

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   VPG   VSS   3f
CW2   VNG   VSS   3f
CW3   VREF  VSS   3f
CW4   N3    VSS   2f
CW5   NR    VSS   2f
CW6   T     VSS   2f
CW7   KICK  VSS   2f
CW8   KICKB VSS   2f
CW9   NKI   VSS   1f
CW10  NKJ   VSS   1f
CW11  X     VSS   2f
CW12  Y     VSS   2f
CW13  PDB   VSS   2f

.ends fathar_reference
