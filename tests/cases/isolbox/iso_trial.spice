* ============================================================================
* iso_trial.spice    One NMOS in the isolated p-well
* ============================================================================

.subckt iso_trial D G S B NW VSS CT CB
XM1 D G S B sg13_hv_nmos w=4u l=0.45u ng=2
XC1 CT CB cap_cmim w=42.43u l=42.43u
.ends iso_trial
