# ============================================================================
# decoder_flow.py           Decoder through the stock ORFS flow
# ============================================================================
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filca import flow_reports  # noqa: E402

FLOW_FILES = ("config.mk", "filca_decoder.sdc", "post_cts.tcl")
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def run(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise SystemExit(f"decoder_flow: {command[0]} failed, see {log}\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("decoder_flow: FLOW_HOME does not hold the ORFS flow")
    for corner, liberty in CORNERS.items():
        if not liberty.is_file():
            raise SystemExit(f"decoder_flow: no {corner} Liberty at {liberty}")

    # Run folders
    # ORFS reads its design files while it runs, so they are copied out of the
    # repository, and it builds under build/.
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decoder_flow")).resolve()
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    inputs = Path(tempfile.mkdtemp(prefix="filca_decoder_flow_"))
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, inputs / name)
    shutil.copy(ROOT / "rtl" / "filca_decoder.sv", inputs / "filca_decoder.sv")

    # Flow
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={inputs / 'config.mk'}", f"WORK_HOME={work}", "finish"],
        folder / "flow.log")
    minutes = (time.monotonic() - start) / 60
    results = work / "results" / "sky130hd" / "filca_decoder" / "base"
    reports = work / "reports" / "sky130hd" / "filca_decoder" / "base"
    logs = work / "logs" / "sky130hd" / "filca_decoder" / "base"

    # Timing, one corner at a time
    slacks = {}
    for corner, liberty in CORNERS.items():
        log = folder / f"sta_{corner}.log"
        env = dict(os.environ, FILCA_LIBERTY=str(liberty), FILCA_RESULTS=str(results),
                   FILCA_SDC=str(inputs / "filca_decoder.sdc"))
        run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "signoff_timing.tcl")], log, env=env)
        try:
            slacks[corner] = flow_reports.sta_slacks(log.read_text(errors="replace"))
        except ValueError as error:
            raise SystemExit(f"decoder_flow: {error}, see {log}") from None
        print(f"{corner}: setup {slacks[corner]['max']:.4f} ns, hold {slacks[corner]['min']:.4f} ns")

    # Router
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    try:
        violations = flow_reports.route_violations(
            report.read_text(errors="replace") if report.exists() else None,
            log.read_text(errors="replace") if log.exists() else None,
        )
    except ValueError as error:
        raise SystemExit(f"decoder_flow: {error}, see {report} and {log}") from None

    shutil.rmtree(inputs, ignore_errors=True)
    print(f"flow run time {minutes:.1f} min")
    print(f"setup_slack_ns = {min(s['max'] for s in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(s['min'] for s in slacks.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
