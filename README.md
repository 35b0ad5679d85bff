# Fathar

Fathar is a power-receiver macro for a millimetre-size wireless neural sensor in
IHP SG13G2. It takes a 915 MHz carrier of 650 to 900 mV amplitude across the pins
RFP and RFN, from a lumped loop antenna, and gives a regulated 1.0 V rail (VREG) of
up to 100 uA, a power-good flag (PG) and a power-down input (PD). It is
hand-written SPICE on the kit's thick-oxide devices, MIM capacitors and poly
resistors.

```
            +--------+   +-----------+  VRECT   +---------+   +-----------+   +-------+
RFP, RFN -->| tuning |-->| rectifier |--------->| limiter |   | reference |-->|  LDO  |--> VREG
            |  C_T   |   | C_P, C_S  |    |     +---------+   |  VREF, IB |   |  C_L  |
            +--------+   +-----------+    +------------------>|           |-->| reset |--> PG
                                                  PD, TRIM -->+-----------+   +-------+
```

## 1. Design

A fixed tuning capacitor resonates the 6.0 nH antenna together with the
rectifier's input capacitance. The rectifier is two self-driven synchronous
stages with inter-stage gate control: each gate is AC-coupled from the node that
carries its drive phase and bled to a bias one stage away, so each device gets
about one stage voltage of extra drive at the carrier's zero crossing. Two of the
four device types have their bias clamped by a replica near 0.45 V, so the
rectifier does not conduct from VRECT to VSS without a carrier. The stage-1 output
VD1 and the storage node VRECT (250 pF) are internal and external nodes.

VRECT supplies a shunt limiter (a long PMOS sensor driving a shunt NMOS), a MOS-only
self-biased reference (VREF about 0.80 V, 4-bit trim, two 200 nA bias sinks and a
settled flag), a capless LDO with a two-stage Miller error amplifier and a PMOS
pass device (W/L 1000, C_L 19.8 pF), and a power-on reset that compares VREG x 0.87
with VREF, gated by the reference's settled flag and by PD.

The cells are listed below.

| Cell | File | Contents |
|---|---|---|
| `fathar_tuning` | `netlist/fathar_tuning.spice` | C_T, two anti-parallel 1.87 pF halves |
| `fathar_rectifier` | `netlist/fathar_rectifier.spice` | two stages, C_P 2 x 24 pF, C_S 250 pF, gate coupling and bias clamps |
| `fathar_limiter` | `netlist/fathar_limiter.spice` | PMOS sensor, rhigh pull-down, shunt NMOS |
| `fathar_reference` | `netlist/fathar_reference.spice` | self-biased core, start-up, trim, bias sinks, READY |
| `fathar_regulator` | `netlist/fathar_regulator.spice` | error amplifier, gate driver, pass device, divider, C_L |
| `fathar_reset` | `netlist/fathar_reset.spice` | divider, comparator with hysteresis, gating, PG driver |

`netlist/fathar.spice` joins them into the subcircuit `fathar`, whose pins are
given in the following table.

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | analog in | antenna terminals, 650 to 900 mV peak differential |
| VRECT | supply out | storage node and internal supply, 1.2 to 2.2 V specified |
| VREG | supply out | regulated 1.0 V, 10 to 100 uA |
| PG | out | power good, VREG domain |
| PD | in | power-down, active high, VRECT domain |
| TRIM3..TRIM0 | in | reference trim, binary, code 8 nominal, VRECT domain |
| VSS | ground | substrate and return |

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make receiver` | the whole macro at 700 mV and 100 uA at the typical corner, with its figures |
| `make check` | pytest, then `signoff run` on every configuration in `signoff/`, then the open items |

Both need ngspice with its shared library, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items in `signoff/pending`, which `make check`
prints.

## 4. Verification

Every row of the specification has a bench in `benches/` (plain ngspice decks) or
`fathar/benches/` (command benches that run the whole macro on the carrier through
one ngspice session). The carrier benches drive the pins through the antenna
fixture, trim the reference at 27 C in the same session, search the settled VRECT
with the storage node held through a bench resistor, and measure the last 50 of
140 cycles after the resistor is opened. The measurements in `fathar/measure.py`
have pytest cases on synthetic waveforms in `tests/`.

The design failures met so far are kept in `doc/failures.rst`, and the review
findings with the run that covers each in `doc/design_review.rst`.
