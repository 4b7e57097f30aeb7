import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kawcap.bench import read_columns, ring  # noqa: E402

STEP_V = 0.005


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise SystemExit(f"the ring bench's log has no {name}")
    return float(match.group(1))


def main(folder):
    folder = Path(folder).resolve()
    log = (folder / "command.log").read_text()
    deck = (folder / "ring_core.sp").read_text()
    t = figure(log, "t_startup_v")

    # Keep the start-up runs, with T forced in place of VIN moved
    head, control = deck.split(".control")
    start, runs = control.split("* STARTUP_UP")
    up, down = runs.split("* STARTUP_DOWN")
    down = down.split("rusage")[0]
    up = re.sub(r"alter vvin = \S+", f"alter vforce = {t + STEP_V:.6f}", up)
    down = re.sub(r"alter vvin = \S+", f"alter vforce = {t - STEP_V:.6f}", down)
    start = start.split("* ICM")[0]
    text = (head + f"vforce t 0 {t:.6f}\n.control" + start + "* FORCED UP" + up + "* FORCED DOWN" + down
            + "quit\n.endc\n.end\n")

    work = Path(tempfile.mkdtemp(prefix="kvco_forced_t_"))
    (work / "forced.sp").write_text(text)
    spiceinit = folder.parents[2] / "spice" / ".spiceinit"
    if spiceinit.is_file():
        shutil.copy(spiceinit, work / ".spiceinit")
    subprocess.run(["ngspice", "-b", "forced.sp"], cwd=work, check=True, capture_output=True)

    settle, measured = ring.SETTLE["startup"], ring.MEASURED["startup"]
    f_up, t_up = ring.measure_startup(read_columns(work / "startup_up.dat", ring.STARTUP_COLUMNS), settle, measured)
    f_down, t_down = ring.measure_startup(read_columns(work / "startup_down.dat", ring.STARTUP_COLUMNS),
                                          settle, measured)
    forced = -(f_up - f_down) / (t_up - t_down)
    bench = figure(log, "kvco_startup_mhz_per_v")
    print(f"T forced to {t_down:.6f} and {t_up:.6f} V: {f_down:.6g} and {f_up:.6g} MHz")
    print(f"K_VCO forced {forced:.6g} MHz/V, ring bench {bench:.6g} MHz/V, "
          f"difference {100 * (forced - bench) / bench:+.2f} %")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: kvco_forced_t.py RING_BENCH_CORNER_FOLDER")
    main(sys.argv[1])
