* ============================================================================
* fathar_limiter.spice    Diode-stack shunt limiter on VRECT
* ============================================================================
.subckt fathar_limiter VRECT VSS

* ----------------------------------------------------------------------------
* Diode stack
* ----------------------------------------------------------------------------
* One PMOS and one NMOS diode, both long, carry tens of nanoamps near the
* knee. Only the stack sits in series with VRECT, so the knee spreads with two
* thresholds and not with the shunt's. MS mirrors the stack into RG, whose
* higher value at the slow and cold end lowers the knee there.
XMD1  S     S     VRECT VRECT sg13_hv_pmos w=0.5u l=20u          $ strong inversion, spreads less than a short diode
XMD2  S     S     VSS   VSS   sg13_hv_nmos w=0.5u l=20u          $ source on VSS, no body effect
XMS   G     S     VRECT VRECT sg13_hv_pmos w=2u   l=20u          $ mirror of MD1 x 4 into RG

* ----------------------------------------------------------------------------
* Shunt gate pull-down
* ----------------------------------------------------------------------------
XRG1  G     G1    VSS   rhigh w=0.5u l=300u                      $ RG in three units, 2.4 MOhm in all
XRG2  G1    G2    VSS   rhigh w=0.5u l=300u                      $ RG
XRG3  G2    VSS   VSS   rhigh w=0.5u l=300u                      $ RG

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
* RS bounds the shunt to a few milliamps at 2.2 V, so a feed can still
* hold VRECT there at the fast corner.
XMN   VRECT G     NS    VSS   sg13_hv_nmos w=2000u l=0.45u ng=80 $ 1 mA at the slow corner with G near 0.8 V
XRS   NS    VSS   VSS   rppd  w=20u  l=10u                       $ about 130 Ohm

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWS   S     VSS   3f
CWG   G     VSS   10f
CWG1  G1    VSS   2f
CWG2  G2    VSS   2f
CWN   NS    VSS   20f

.ends fathar_limiter
