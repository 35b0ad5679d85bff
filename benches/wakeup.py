# ============================================================================
# wakeup.py    Power-down release fed through the fitted rectifier
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier, measure

RELEASE = 1e-6
STOP = 15e-6


def thevenin(corner):
    """Rectifier as a source at 700 mV, from its settled points at 100 and 10 uA of load.

    The points are found on the rectifier and limiter alone, against the blocks' settled current from carrier-off
    runs of the macro, and the fit takes the rectifier's own output current at each."""
    receiver = carrier.Receiver(corner, load_ohms=10e3, log_name="fit")
    points = [carrier.Point(amplitude=0.7, load_ohms=10e3, vrect=1.15), carrier.Point(amplitude=0.7, load_ohms=100e3, vrect=1.3)]
    for point in points:
        with carrier.phase(corner, f"carrier-off curve {point.load_ohms:g}"):
            point.rest = receiver.blocks_curve(point.load_ohms)
    with carrier.phase(corner, "search"):
        found = carrier.settle_points(corner, points)
    errors = {"fit_settle_error_mv": max(settled.settle_error for settled in found) * 1e3,
              "fit_amplitude_error_pct": max(settled.amplitude_error for settled in found) * 100}
    return (*measure.thevenin(*((settled.vrect, settled.output) for settled in found)), errors)


def deck(corner, resistance):
    return f"""* fathar wake-up bench
.include "{corner.header}"
.include "{corner.netlist}"
.options method=gear reltol=1e-4

* fitted source resistance from 1.2 V onto the storage capacitor
Vfeed feed 0 1.2
Rfeed feed VRECT {float(resistance)!r}
.ic v(VRECT)=1.2
Xrectifier 0 0 VRECT 0 fathar_rectifier
Xlimiter VRECT 0 fathar_limiter
Xreference VRECT 0 PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY fathar_reference
Xregulator VRECT 0 VREF IBLDO READY PD VREG fathar_regulator
Xreset VRECT 0 VREG VREF IBRST READY PD PG fathar_reset

* sensor
Rload VREG 0 100k
CPG PG 0 50f

* power-down released at {RELEASE!r} s, trim at code 8
Vpdlevel pdlevel 0 pwl(0 1 {RELEASE!r} 1 {RELEASE + 1e-9!r} 0)
Bpd pdsource 0 V=v(pdlevel)*v(VRECT)
Rpd pdsource PD 1k
Btrim3 trimsource3 0 V=v(VRECT)
Rtrim3 trimsource3 TRIM3 1k
Rtrim2 TRIM2 0 1k
Rtrim1 TRIM1 0 1k
Rtrim0 TRIM0 0 1k
"""


CONTROL = f"""
.control
save time v(vreg)
foreach load 100k 10k
  alter rload $load
  tran 5n {STOP!r} 0 5n
  meas tran final avg v(vreg) from={STOP - 1e-6!r} to={STOP!r}
  let band = 0.01*final
  let outside = abs(v(vreg) - final) gt band
  meas tran last when outside=0.5 fall=last
  let settle = last - {RELEASE!r}
  let ending = outside[length(outside) - 1]
  if ending eq 0
    echo "load $load final $&final settle $&settle"
  end
end
.endc
"""


def release(corner, resistance):
    """Both loads in one batch run, a process of its own: the shared library can't load a second circuit
    after the fit's, whose models are then no longer found."""
    path = corner.folder / "wakeup.sp"
    path.write_text(deck(corner, resistance) + CONTROL + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=corner.folder, timeout=1800)
    (corner.folder / "wakeup.log").write_text(done.stdout + done.stderr)
    found = {load: (float(final), float(settle)) for load, final, settle in
             re.findall(r"(?m)^load (\S+) final (\S+) settle (\S+)$", done.stdout)}
    # gmin and source stepping may fail before the transient start succeeds; an error line or an abort may not
    if done.returncode or set(found) != {"100k", "10k"} or re.search(r"(?im)^error|simulation\(s\) aborted|timestep too small", done.stdout + done.stderr):
        raise carrier.BenchError(f"the wake-up run failed; see {path.with_suffix('.log')}")
    return found


def run():
    corner = carrier.Corner.from_environment()
    with carrier.phase(corner, "fit"):
        source, resistance, errors = thevenin(corner)
    with carrier.phase(corner, "release"):
        found = release(corner, resistance)
    (final, settle), (final_heavy, settle_heavy) = found["100k"], found["10k"]
    return {"settle_us": settle * 1e6, "vreg_v": final, "settle_100u_us": settle_heavy * 1e6,
            "vreg_100u_v": final_heavy, "thevenin_v": source, "thevenin_ohm": resistance, **errors}


if __name__ == "__main__":
    carrier.main(run)
