* ============================================================================
* fathar_limiter.spice    Diode-stack shunt limiter on VRECT
* ============================================================================
.subckt fathar_limiter VRECT VSS

* ----------------------------------------------------------------------------
* Diode stack
* ----------------------------------------------------------------------------
* One PMOS and one NMOS diode carry tens of nanoamps near the knee. Only the
* stack sits in series with VRECT, so the knee spreads with two thresholds
* and not with the shunt's. MS mirrors the stack into RG, whose higher value
* at the slow and cold end lowers the knee there.
XMD1  S     S     VRECT VRECT sg13_hv_pmos w=0.5u l=10u          $ moderate inversion near the knee
XMD2  S     S     VSS   VSS   sg13_hv_nmos w=0.5u l=10u          $ source on VSS, no body effect
XMS   G     S     VRECT VRECT sg13_hv_pmos w=2u   l=10u          $ mirror of MD1 x 4 into RG

* ----------------------------------------------------------------------------
* Shunt gate pull-down
* ----------------------------------------------------------------------------
* RG and the shunt's gate set the loop's slow pole; a larger RG on the same
* shunt rang at 10 to 20 mV on a 250 pF node fed from a current source.
XRG1  G     G1    VSS   rhigh w=0.5u l=150u                      $ RG in three units, 1.2 MOhm in all
XRG2  G1    G2    VSS   rhigh w=0.5u l=150u                      $ RG
XRG3  G2    VSS   VSS   rhigh w=0.5u l=150u                      $ RG

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
* RS bounds the shunt to 7 to 13 mA at 2.2 V, so a feed can still hold
* VRECT there at the fast corner.
XMN   VRECT G     NS    VSS   sg13_hv_nmos w=4000u l=0.45u ng=160 $ 1 mA with G near 0.8 V at ss and best-case passives
XRS   NS    VSS   VSS   rppd  w=20u  l=5u                         $ about 65 Ohm

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWS   S     VSS   3f
CWG   G     VSS   20f
CWG1  G1    VSS   2f
CWG2  G2    VSS   2f
CWN   NS    VSS   40f

.ends fathar_limiter
