* ============================================================================
* fathar_rectifier.spice    Two-stage self-driven synchronous rectifier
* ============================================================================
*
* Every gate is AC-coupled from the node that carries its drive phase and is
* bled to a bias one stage away, so each device sees about one stage voltage
* (0.55 V) at the carrier's zero crossing instead of the 0.9 V of a DC-coupled
* shifted gate. The stage-1 NMOS and stage-2 PMOS biases are clamped by
* replicas near 0.45 V of drive: without a carrier the four rail-biased device
* types would otherwise conduct in series from VRECT to VSS (0.47 mA at 1.5 V).

.subckt fathar_rectifier RFP RFN VRECT VSS

* ----------------------------------------------------------------------------
* Stage 1, pins to VD1
* ----------------------------------------------------------------------------
* 20 fingers of 10 um: 100 uA at VGS about 0.85 V with a third of the cycle conducting
XMN1P RFP GN1P VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XMN1N RFN GN1N VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
* PMOS 1.5 times wider to match the NMOS on-current
XMP1P RFP GP1P VD1 VD1 sg13_hv_pmos w=300u l=0.40u ng=30
XMP1N RFN GP1N VD1 VD1 sg13_hv_pmos w=300u l=0.40u ng=30

* ----------------------------------------------------------------------------
* Pump capacitors, bottom plate on the pin side
* ----------------------------------------------------------------------------
* 24 pF, about 15 times stage 2's node capacitance: keeps 85% of the pin swing on X and Y
XCPX X RFP cap_cmim w=126.5u l=126.5u
XCPY Y RFN cap_cmim w=126.5u l=126.5u

* ----------------------------------------------------------------------------
* Stage 2, VD1 to VRECT
* ----------------------------------------------------------------------------
* twice stage 1's NMOS width: the substrate body raises its threshold by about 0.15 V
XMN2X X GN2X VD1 VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMN2Y Y GN2Y VD1 VSS sg13_hv_nmos w=400u l=0.45u ng=40
* own well at VRECT, no body effect
XMP2X X GP2X VRECT VRECT sg13_hv_pmos w=300u l=0.40u ng=30
XMP2Y Y GP2Y VRECT VRECT sg13_hv_pmos w=300u l=0.40u ng=30

* ----------------------------------------------------------------------------
* Inter-stage gate coupling
* ----------------------------------------------------------------------------
* 2 pF against about 0.4 pF of gate: 83% of the swing reaches the gate
XCG1 GN1P Y cap_cmim w=36.5u l=36.5u
XCG2 GN1N X cap_cmim w=36.5u l=36.5u
XCG3 GP1P RFN cap_cmim w=36.5u l=36.5u
XCG4 GP1N RFP cap_cmim w=36.5u l=36.5u
XCG5 GN2X Y cap_cmim w=36.5u l=36.5u
XCG6 GN2Y X cap_cmim w=36.5u l=36.5u
XCG7 GP2X RFN cap_cmim w=36.5u l=36.5u
XCG8 GP2Y RFP cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* Gate bleeds, one stage of shift
* ----------------------------------------------------------------------------
* 20 kOhm: 9 times the coupling reactance at 915 MHz, settles the gate DC in 50 ns
XRG1 GN1P BN1   VSS rhigh w=0.5u l=7.35u
XRG2 GN1N BN1   VSS rhigh w=0.5u l=7.35u
XRG3 GP1P VSS   VSS rhigh w=0.5u l=7.35u
XRG4 GP1N VSS   VSS rhigh w=0.5u l=7.35u
XRG5 GN2X VRECT VSS rhigh w=0.5u l=7.35u
XRG6 GN2Y VRECT VSS rhigh w=0.5u l=7.35u
XRG7 GP2X BP2   VSS rhigh w=0.5u l=7.35u
XRG8 GP2Y BP2   VSS rhigh w=0.5u l=7.35u

* ----------------------------------------------------------------------------
* Bias clamps
* ----------------------------------------------------------------------------
* 100 kOhm: the bias node sees about 4 pF through the gate bleeds, so it settles
* in 0.4 us; a replica as wide as its switch then holds about 0.45 V of drive
XRB1 VD1 BN1 VSS rhigh w=0.5u l=36.76u
XMB1 BN1 BN1 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XRB2 BP2 VD1 VSS rhigh w=0.5u l=36.76u
XMB2 BP2 BP2 VRECT VRECT sg13_hv_pmos w=300u l=0.40u ng=30

* ----------------------------------------------------------------------------
* Storage capacitor
* ----------------------------------------------------------------------------
* 250 pF in ten 25 pF units for a common-centroid array
XCS0 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS1 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS2 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS3 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS4 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS5 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS6 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS7 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS8 VRECT VSS cap_cmim w=129.1u l=129.1u
XCS9 VRECT VSS cap_cmim w=129.1u l=129.1u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* pump capacitor bottom plates, about 1.2% of the plate
CWRFP RFP VSS 290f
CWRFN RFN VSS 290f
CWX   X   VSS 60f
CWY   Y   VSS 60f
CWVD1 VD1 VSS 80f
CWBN1 BN1 VSS 20f
CWBP2 BP2 VSS 20f
CWG1  GN1P VSS 20f
CWG2  GN1N VSS 20f
CWG3  GP1P VSS 20f
CWG4  GP1N VSS 20f
CWG5  GN2X VSS 20f
CWG6  GN2Y VSS 20f
CWG7  GP2X VSS 20f
CWG8  GP2Y VSS 20f

.ends fathar_rectifier
