* ============================================================================
* fathar_rectifier.spice    Two-stage self-driven synchronous rectifier
* ============================================================================
*
* Every gate is AC-coupled from the node that carries its drive phase and bled
* to a bias node. Each bias comes from a diode-connected replica of its own
* device type at a few nA a square, which holds the switch about 0.15 V below
* its threshold at the carrier's zero crossing and tracks process and
* temperature. Bias nodes are decoupled to the rail they are referred to,
* so a step of VD1 or VRECT carries them along at once.
*
* The stage-2 NMOS sit in an isolated p-well tied to VD1, with the deep n-well
* tied to VRECT. Their body then follows the source and their threshold is
* 0.12 V lower than in the substrate, so a bias at VRECT is enough at slow_cold.
* The two well junctions lie between DC nodes and are left out of the netlist,
* because the extraction does not produce them either.

.subckt fathar_rectifier RFP RFN VRECT VSS

* ----------------------------------------------------------------------------
* Stage 1, pins to VD1
* ----------------------------------------------------------------------------
* 18 fingers of 15 um: the least gate loss a micron in the kit's model
XMN1P RFP GN1P VSS VSS sg13_hv_nmos w=270u l=0.45u ng=18
XMN1N RFN GN1N VSS VSS sg13_hv_nmos w=270u l=0.45u ng=18
* PMOS 1.5 times wider to match the NMOS on-current
XMP1P RFP GP1P VD1 VD1 sg13_hv_pmos w=405u l=0.40u ng=27
XMP1N RFN GP1N VD1 VD1 sg13_hv_pmos w=405u l=0.40u ng=27

* ----------------------------------------------------------------------------
* Pump capacitors, bottom plate on the pin side
* ----------------------------------------------------------------------------
* 64 pF a side in eight 8 pF units, the largest that one MIM may be drawn:
* against 24 pF it gives about 20% more current at 1.03 V, slow_cold
XCPX0 X RFP cap_cmim w=73.0u l=73.0u
XCPY0 Y RFN cap_cmim w=73.0u l=73.0u
XCPX1 X RFP cap_cmim w=73.0u l=73.0u
XCPY1 Y RFN cap_cmim w=73.0u l=73.0u
XCPX2 X RFP cap_cmim w=73.0u l=73.0u
XCPY2 Y RFN cap_cmim w=73.0u l=73.0u
XCPX3 X RFP cap_cmim w=73.0u l=73.0u
XCPY3 Y RFN cap_cmim w=73.0u l=73.0u
XCPX4 X RFP cap_cmim w=73.0u l=73.0u
XCPY4 Y RFN cap_cmim w=73.0u l=73.0u
XCPX5 X RFP cap_cmim w=73.0u l=73.0u
XCPY5 Y RFN cap_cmim w=73.0u l=73.0u
XCPX6 X RFP cap_cmim w=73.0u l=73.0u
XCPY6 Y RFN cap_cmim w=73.0u l=73.0u
XCPX7 X RFP cap_cmim w=73.0u l=73.0u
XCPY7 Y RFN cap_cmim w=73.0u l=73.0u

* ----------------------------------------------------------------------------
* Stage 2, VD1 to VRECT
* ----------------------------------------------------------------------------
* isolated p-well at VD1, twice stage 1's NMOS width for the lower drive
XMN2X X GN2X VD1 VD1 sg13_hv_nmos w=540u l=0.45u ng=36
XMN2Y Y GN2Y VD1 VD1 sg13_hv_nmos w=540u l=0.45u ng=36
* own well at VRECT
XMP2X X GP2X VRECT VRECT sg13_hv_pmos w=405u l=0.40u ng=27
XMP2Y Y GP2Y VRECT VRECT sg13_hv_pmos w=405u l=0.40u ng=27

* ----------------------------------------------------------------------------
* Gate coupling
* ----------------------------------------------------------------------------
* 3 pF against about 1 pF of gate: 75% of the swing reaches the gate; 4 pF
* gave 10% more current but cost a fifth more input power at 700 mV
XCG1 GN1P RFN cap_cmim w=42.4u l=42.4u
XCG2 GN1N RFP cap_cmim w=42.4u l=42.4u
XCG3 GP1P RFN cap_cmim w=42.4u l=42.4u
XCG4 GP1N RFP cap_cmim w=42.4u l=42.4u
XCG5 GN2X Y   cap_cmim w=42.4u l=42.4u
XCG6 GN2Y X   cap_cmim w=42.4u l=42.4u
XCG7 GP2X RFN cap_cmim w=42.4u l=42.4u
XCG8 GP2Y RFP cap_cmim w=42.4u l=42.4u

* ----------------------------------------------------------------------------
* Gate bleeds
* ----------------------------------------------------------------------------
* 20 kOhm: 400 times the coupling reactance, settles the gate DC in 100 ns
XRG1 GN1P BN1 VSS rhigh w=0.5u l=7.35u
XRG2 GN1N BN1 VSS rhigh w=0.5u l=7.35u
XRG3 GP1P BP1 VSS rhigh w=0.5u l=7.35u
XRG4 GP1N BP1 VSS rhigh w=0.5u l=7.35u
XRG5 GN2X BN2 VSS rhigh w=0.5u l=7.35u
XRG6 GN2Y BN2 VSS rhigh w=0.5u l=7.35u
XRG7 GP2X BP2 VSS rhigh w=0.5u l=7.35u
XRG8 GP2Y BP2 VSS rhigh w=0.5u l=7.35u

* ----------------------------------------------------------------------------
* Bias replicas
* ----------------------------------------------------------------------------
* stage-1 NMOS: 0.9 uA from VRECT through 500 kOhm, about 2.5 nA a square,
* which sets each switch 0.05 V below the bias that gives most current at
* 650 mV, because that bias costs a quarter of the efficiency at 700 mV
XMRN1 BN1 BN1 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16
XRRN1 VRECT BN1 VSS rhigh w=0.5u l=184u
* 0.5 pF: the two gates' bleed currents cancel, so little decoupling is needed
XCDN1 BN1 VSS cap_cmim w=18.3u l=18.3u
* stage-2 NMOS, isolated like its switches: wants VD1 + 0.4 V at fast_hot and
* about VRECT elsewhere, where the 125 kOhm feed leaves it
XMRN2 BN2 BN2 VD1 VD1 sg13_hv_nmos w=160u l=0.45u ng=16
XRRN2 VRECT BN2 VSS rhigh w=0.5u l=46u
* decoupled half to VD1 and half to VRECT, so that a step of VRECT moves it by
* three quarters, as it moves X and Y and with them the coupled gates
XCDN2 BN2 VD1 cap_cmim w=36.5u l=36.5u
XCDN3 VRECT BN2 cap_cmim w=36.5u l=36.5u
* stage-1 PMOS: wants VD1 - 0.7 V at slow_cold, below VSS, so it rests at VSS there
XMRP1 BP1 BP1 VD1 VD1 sg13_hv_pmos w=48u l=0.40u ng=4
XRRP1 BP1 VSS VSS rhigh w=0.5u l=28u
XCDP1 BP1 VSS cap_cmim w=18.3u l=18.3u
* stage-2 PMOS: 1.3 uA into 375 kOhm, about 10 nA a square
XMRP2 BP2 BP2 VRECT VRECT sg13_hv_pmos w=48u l=0.40u ng=4
XRRP2 BP2 VSS VSS rhigh w=0.5u l=138u
XCDP2 VRECT BP2 cap_cmim w=51.6u l=51.6u

* ----------------------------------------------------------------------------
* Storage capacitor
* ----------------------------------------------------------------------------
* 250 pF: 83 pF of MIM in ten 8.3 pF units and 170 pF of thick-oxide gate
* in thirty-six units placed under the MIM arrays, because the kit's MIM area
* limit leaves no room for 250 pF of MIM beside C_P and the gate capacitors.
* The gate units lose half their capacitance below 0.6 V, at start-up only.
XCS00 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS01 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS02 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS03 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS04 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS05 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS06 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS07 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS08 VRECT VSS cap_cmim w=74.5u l=74.5u
XCS09 VRECT VSS cap_cmim w=74.5u l=74.5u
* written as one device a side, because the compact model costs as much a device
* as a switch; the layout draws each side as eighteen 60 um units
XMSP VSS VRECT VSS VSS sg13_hv_nmos w=1080u l=20u ng=108
XMSN VSS VRECT VSS VSS sg13_hv_nmos w=1080u l=20u ng=108

.ends fathar_rectifier
