* ============================================================================
* fathar.spice    Fathar power receiver, top level
* ============================================================================

.subckt fathar RFP RFN VRECT VREG PG PD TRIM3 TRIM2 TRIM1 TRIM0 VSS
Xtuning    RFP RFN                                            fathar_tuning
Xrectifier RFP RFN VRECT VSS                                  fathar_rectifier
Xlimiter   VRECT VSS                                          fathar_limiter
Xreference VRECT VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY fathar_reference
Xregulator VRECT VSS VREF IBLDO READY PD VREG                 fathar_regulator
Xreset     VRECT VSS VREG VREF IBRST READY PD PG              fathar_reset
.ends fathar
