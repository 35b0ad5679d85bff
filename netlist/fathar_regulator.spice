* ============================================================================
* fathar_regulator.spice    Capless LDO, 1.0 V from VRECT
* ============================================================================
*
* The error amplifier is a two-stage Miller amplifier whose output stage is the
* PMOS pass device. A non-inverting common-source driver sits between the first
* stage and the pass gate, so the pass gate swings from VSS to VRECT. The Miller
* capacitor runs from VREG to the first-stage output and a second one from VREG
* to the pass gate, which also couples a fast VREG drop onto the gate.

.subckt fathar_regulator VRECT VSS VREF IBIAS READY PD VREG

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* diode for the reference's 200 nA sink, weak inversion so IBIAS sits near VRECT - 0.6 V
XMB1  IBIAS  IBIAS  VRECT VRECT sg13_hv_pmos w=4u   l=2u   ng=1
* 1:1 copy into the NMOS bias diode
XMB2  bias_n IBIAS  VRECT VRECT sg13_hv_pmos w=4u   l=2u   ng=1
XMB3  bias_n bias_n VSS   VSS   sg13_hv_nmos w=10u  l=2u   ng=1

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* W/L 100 keeps the pair in weak inversion with 0.18 V across the tail at 1.05 V
XM1   stage1 VREF   tail_ref VSS sg13_hv_nmos w=50u  l=0.5u ng=5
XM2   mirror fb     tail_fb  VSS sg13_hv_nmos w=50u  l=0.5u ng=5
* 2 x 370 kOhm of rppd between the sources widens the linear range to about
* 0.15 V, so the slew rate (tail over the Miller capacitor) stays near 0.8 V/us
* while the crossover stays below 450 kHz; rppd spreads far less than rhigh
XRD1  tail_ref tail_mid VSS rppd w=0.5u l=710u
XRD2  tail_mid tail_fb  VSS rppd w=0.5u l=710u
* 200 nA per side, copies of the bias diode
XMT1  tail_ref bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMT2  tail_fb  bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1
* mirror load, the diode on the feedback side makes stage1 rise with VREG
XM3   mirror mirror VRECT VRECT sg13_hv_pmos w=2u l=1u ng=1
XM4   stage1 mirror VRECT VRECT sg13_hv_pmos w=2u l=1u ng=1

* ----------------------------------------------------------------------------
* Pass-gate driver
* ----------------------------------------------------------------------------
* 2.5 times XM4: 0.5 uA when stage1 equals mirror, which with the 1:2 mirror
* matches XM9, so the stage is balanced without offset
XM6   drive  stage1 drive_src VRECT sg13_hv_pmos w=5u l=1u ng=1
* caps XM6 at 1.4 uA (7 times XMB1) after release; bounds the pull-down on the
* gate and so the first rush of current into C_L
XM6C  drive_src IBIAS VRECT VRECT sg13_hv_pmos w=28u l=2u ng=1
* bypasses the cap once soft has ramped down, 2 to 3.5 us after release, so a
* load step gets the full exponential pull-down of XM6
XM6B  drive_src soft  VRECT VRECT sg13_hv_pmos w=10u l=0.4u ng=1
* 1:2 mirror onto the pass gate
XM7   drive  drive  VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XM8   gate   drive  VSS VSS sg13_hv_nmos w=8u l=1u ng=1
* pull-up, 5 times XM3: 1 uA at balance, more when VREG is high and none
* during start-up
XM9   gate   mirror VRECT VRECT sg13_hv_pmos w=10u l=1u ng=1

* ----------------------------------------------------------------------------
* Pass device
* ----------------------------------------------------------------------------
* W/L 1000: 10 mV of dropout at 100 uA, slow_cold, and weak inversion at 10 uA
XMP   VREG   gate   VRECT VRECT sg13_hv_pmos w=400u l=0.4u ng=40

* ----------------------------------------------------------------------------
* Compensation and load capacitor
* ----------------------------------------------------------------------------
* Bottom plates (MINUS) sit on VREG or VSS, the low-impedance side.
* 0.5 pF first Miller capacitor, sets the crossover near 380 kHz at tt
XCM1  stage1 VREG   cap_cmim w=18.3u l=18.3u
* 2.0 pF onto the gate, five times the pass gate capacitance
XCM2  gate   VREG   cap_cmim w=36.5u l=36.5u
* C_L, 19.8 pF
XCL   VREG   VSS    cap_cmim w=115u  l=115u
* 0.15 pF across the upper divider leg cancels the pole of the pair's gate
XCFF  fb     VREG   cap_cmim w=10u   l=10u

* ----------------------------------------------------------------------------
* Divider, VREG x 0.8 = VREF
* ----------------------------------------------------------------------------
* five matched units of about 400 kOhm, 0.5 uA at 1.0 V
XRF1  VREG   fb     VSS rhigh w=0.5u l=135u
XRF2  fb     div2   VSS rhigh w=0.5u l=135u
XRF3  div2   div3   VSS rhigh w=0.5u l=135u
XRF4  div3   div4   VSS rhigh w=0.5u l=135u
XRF5  div4   VSS    VSS rhigh w=0.5u l=135u

* ----------------------------------------------------------------------------
* Hold and power-down logic
* ----------------------------------------------------------------------------
* power_up = not PD
XPU1  power_up PD   VRECT VRECT sg13_hv_pmos w=1u l=0.4u  ng=1
XPU2  power_up PD   VSS   VSS   sg13_hv_nmos w=1u l=0.45u ng=1
* hold = not (READY and power_up); long NMOS stack slows the falling edge
XHD1  hold   READY    VRECT    VRECT sg13_hv_pmos w=1u l=0.4u ng=1
XHD2  hold   power_up VRECT    VRECT sg13_hv_pmos w=1u l=0.4u ng=1
XHD3  hold   READY    hold_mid VSS   sg13_hv_nmos w=1u l=2u   ng=1
XHD4  hold_mid power_up VSS    VSS   sg13_hv_nmos w=1u l=2u   ng=1
* release = not hold; L of 1 um keeps its edge near 5 ns so that little charge
* is injected into the gate and stage1
XRL1  release hold  VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1
XRL2  release hold  VSS   VSS   sg13_hv_nmos w=1u l=1u ng=1

* ----------------------------------------------------------------------------
* Hold switches
* ----------------------------------------------------------------------------
* pass gate at VRECT while held
XSG   gate   release VRECT VRECT sg13_hv_pmos w=1u l=0.4u  ng=1
* stage1 tied to mirror while held, so the driver starts from its balance
* point instead of from a rail
XSN1  stage1 release mirror VRECT sg13_hv_pmos w=2u l=0.4u  ng=1
XSN2  stage1 hold    mirror VSS   sg13_hv_nmos w=2u l=0.45u ng=1
* soft is held at VRECT, then ramps down at 100 nA into 0.5 pF after release
XSS1  soft   release VRECT    VRECT sg13_hv_pmos w=1u l=0.4u  ng=1
XSS2  soft   release soft_mid VSS   sg13_hv_nmos w=1u l=0.45u ng=1
XSS3  soft_mid bias_n VSS     VSS   sg13_hv_nmos w=5u l=2u    ng=1
XCSS  soft   VSS     cap_cmim w=18.3u l=18.3u
* bias lines off with PD high
XSB1  IBIAS  power_up VRECT VRECT sg13_hv_pmos w=1u l=0.4u  ng=1
XSB2  bias_n PD       VSS   VSS   sg13_hv_nmos w=1u l=0.45u ng=1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   gate      VSS 10f
CW2   stage1    VSS 3f
CW3   mirror    VSS 3f
CW4   drive     VSS 2f
CW5   drive_src VSS 2f
CW6   fb        VSS 3f
CW7   tail_ref  VSS 3f
CW8   tail_fb   VSS 3f
CW9   tail_mid  VSS 2f
CW10  bias_n    VSS 3f
CW11  div2      VSS 2f
CW12  div3      VSS 2f
CW13  div4      VSS 2f
CW14  power_up  VSS 2f
CW15  hold      VSS 2f
CW16  hold_mid  VSS 1f
CW17  release   VSS 2f
CW18  soft      VSS 2f
CW19  soft_mid  VSS 1f

.ends fathar_regulator
