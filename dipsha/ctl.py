"""Control logic bench under Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "tests", "cases", "ctl_model.par")
COUNT = re.compile(r"^failures = (\S*)\s*$", re.M)


class BenchError(RuntimeError):
    """A compile or a run failed, or its count of failures is missing."""


def count_failures(text, name):
    """The one `failures = N` line of a testbench's output, as an integer."""
    found = COUNT.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one 'failures = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name}: garbled count 'failures = {found[0]}'")
    return int(found[0])


def run(command, folder, name):
    """Run one step in the bench's folder, keep its log and return its output."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}; see {name}.log")
    if re.search(r"^(VVP )?ERROR|^FATAL|^.*: error:", output, re.M):
        raise BenchError(f"{name} reported an error; see {name}.log")
    return output


def simulate(folder, name, sources, top, plusargs=(), defines=()):
    """Compile one testbench with Icarus, run it and return its count of failures."""
    print(f"ctl: compiling {name}", flush=True)
    run(["iverilog", "-g2012", "-s", top, "-o", f"{name}.vvp"] + list(defines) + list(sources), folder,
        f"{name}.compile")
    print(f"ctl: running {name}", flush=True)
    count = count_failures(run(["vvp", "-n", f"{name}.vvp"] + list(plusargs), folder, name), name)
    print(f"ctl: {name}: {count} failed checks", flush=True)
    return count


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctl", "bench"))
    os.makedirs(folder, exist_ok=True)
    cells = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "verilog")
    rtl = os.path.join(ROOT, "rtl", "dipsha_ctl.sv")
    reset = os.path.join(ROOT, "tb", "dipsha_ctl_reset_tb.sv")

    try:
        # synthesise the gate netlist into this folder
        print("ctl: synthesising dipsha_ctl", flush=True)
        gates = os.path.join(folder, "dipsha_ctl.v")
        if os.path.exists(gates):
            os.remove(gates)
        run(["make", "-s", "-C", ROOT, "ctl-synth", f"CTL_DIR={folder}"], folder, "synthesis")
        if not os.path.isfile(gates):
            raise BenchError("synthesis wrote no gate netlist")

        # model testbench, then the reset test on the RTL and on the gates
        total = simulate(folder, "model_tb", [os.path.join(ROOT, "rtl", "dipsha_model.sv"),
                                              os.path.join(ROOT, "tb", "dipsha_ctl_tb.sv"), rtl],
                         "dipsha_ctl_tb", plusargs=[f"+dipsha_params={PARAMETERS}"])
        total += simulate(folder, "reset_rtl", [reset, rtl], "dipsha_ctl_reset_tb")
        # The functional cell models run without delays: the first ck rise comes 50 ps after
        # rst_n falls, inside the 1 ns that UNIT_DELAY would give each cell.
        total += simulate(folder, "reset_gates", [reset, gates, os.path.join(cells, "primitives.v"),
                                                  os.path.join(cells, "sky130_fd_sc_hd.v")],
                          "dipsha_ctl_reset_tb", defines=["-DFUNCTIONAL", "-DUNIT_DELAY="])
    except (BenchError, OSError) as error:
        print(f"ctl: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
