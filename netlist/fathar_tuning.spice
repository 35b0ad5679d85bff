* ============================================================================
* fathar_tuning.spice    Fixed tuning capacitor across the pins
* ============================================================================

.subckt fathar_tuning RFP RFN

* two halves with opposite plates on each pin, so the pins load alike
* 2 x 1.47 pF with the rectifier's 2.1 pF resonates 6.0 nH at 915 MHz
XCTP RFP RFN cap_cmim w=31.3u l=31.3u
XCTN RFN RFP cap_cmim w=31.3u l=31.3u

.ends fathar_tuning
