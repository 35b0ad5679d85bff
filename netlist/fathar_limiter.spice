* ============================================================================
* fathar_limiter.spice    Shunt limiter on the storage node
* ============================================================================
.subckt fathar_limiter VRECT VSS

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
* MS runs in strong inversion with its gate on VSS. Its square-law current
* into RG tracks the corners better than a diode stack, because a low threshold
* comes with a lower rhigh value and, when hot, a lower mobility.
XMS   G     VSS   VRECT VRECT sg13_hv_pmos w=0.5u l=60u          $ W/L 1/120, about 0.3 uA near the clamp
XRG1  G     G1    VSS   rhigh w=0.5u l=250u                      $ RG in four units, 2.9 MOhm in all
XRG2  G1    G2    VSS   rhigh w=0.5u l=250u                      $ RG
XRG3  G2    G3    VSS   rhigh w=0.5u l=250u                      $ RG
XRG4  G3    VSS   VSS   rhigh w=0.5u l=250u                      $ RG

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
XMN   VRECT G     VSS   VSS   sg13_hv_nmos w=1000u l=0.45u ng=40 $ 1 mA near threshold keeps the knee sharp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWG   G     VSS   5f
CWG1  G1    VSS   2f
CWG2  G2    VSS   2f
CWG3  G3    VSS   2f

.ends fathar_limiter
