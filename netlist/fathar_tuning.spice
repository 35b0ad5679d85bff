* ============================================================================
* fathar_tuning.spice    Fixed tuning capacitor across the pins
* ============================================================================

.subckt fathar_tuning RFP RFN

* two halves with opposite plates on each pin, so the pins load alike
* 2 x 1.31 pF with the extracted rectifier's 2.4 pF resonates 6.0 nH at 915 MHz
XCTP RFP RFN cap_cmim w=29.5u l=29.5u
XCTN RFN RFP cap_cmim w=29.5u l=29.5u

.ends fathar_tuning
