* ============================================================================
* fathar_tuning.spice    Fixed tuning capacitor across the pins
* ============================================================================

.subckt fathar_tuning RFP RFN

* two halves with opposite plates on each pin, so the pins load alike
* 2 x 1.87 pF with the rectifier's 1.3 pF resonates 6.0 nH at 915 MHz
XCTP RFP RFN cap_cmim w=35.3u l=35.3u
XCTN RFN RFP cap_cmim w=35.3u l=35.3u

.ends fathar_tuning
