# ----------------------------------------------------------------------------------------------
# blocksim.py: zero-delay simulation of the glue block
# ----------------------------------------------------------------------------------------------

import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from zupitch import files, template
from zupitch.errors import ArgumentParser, InputError, ToolError

ROOT        = Path(__file__).resolve().parents[2]
RTL         = [ROOT / "block" / "rtl" / name for name in ("zu_glue.v", "roles.v", "mux.v")]
CELL_MODELS = [ROOT / "cells" / name / f"{name}.v"
               for name in ("zu_rmux_x1", "zu_lat_x1", "zu_inv_x1")]
BENCH       = [ROOT / "block" / "sim" / name for name in ("array_model.v", "zu_glue_bench.v")]
KIT_MODELS  = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_FILES   = ("sg13g2_stdcell.v", "sg13g2_udp.v")
BENCH_CELLS = "kit_cells.v"    # the bench's copy of the kit's cell models
CLOCK_TO_Q  = 0.01             # ns, the finest step of the kit's timescale
GENERATOR   = "python -m zupitch.blocksim"
DESIGN      = "zu_glue"
TOP         = "zu_glue_bench"
CYCLES      = 4000
SEED        = 20261220
DIRECTED    = 20       # cycles of the bench's fill and address 3 and 4 sequence
BENCH_SHOWN = 20       # mismatch lines the bench prints at most
SHOWN       = 3        # compiler lines in a failure message

COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S     = 300

FAILED = 1

# Empty models of the library's cells that have no logic. The kit's file has its own fill and tie
# cells.
PHYSICAL_MODELS = "physical_cells.v"
EMPTY_CELLS     = ("zu_end",)

_MODULE   = re.compile(r"^module\s+(\w+)\b.*?^endmodule\b", re.M | re.S)
_REGISTER = re.compile(r"^\s*ihp_dff\w*\s*\(", re.M)
_OUTPUT   = re.compile(r"^\s*output\s+([\w\s,]+);", re.M)
_SUMMARY  = re.compile(r"cycles (\d+) writes (\d+) reads (\d+) mismatches (\d+) seed (-?\d+)")
_MISMATCH = re.compile(r"mismatch cycle \d+ raddr \d+ expected [0-9a-fA-FxXzZ]{2} got [0-9a-fA-FxXzZ]{2}")


@dataclass(frozen=True)
class Summary:
    cycles:     int
    writes:     int
    reads:      int
    mismatches: int
    seed:       int
    shown:      tuple

    def line(self, source):
        return (f"{DESIGN} {source}: cycles {self.cycles} writes {self.writes} reads {self.reads} "
                f"mismatches {self.mismatches}")


# ----------------------------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------------------------

def kit_models():
    folder = template.pdk_root() / KIT_MODELS
    paths = [folder / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise InputError(f"kit models {path}: no such file")
    return paths


def delayed_registers(text, source):
    """The kit's cell models with a clock-to-Q delay on every output of each flip-flop."""
    registers = 0

    def delay(match):
        nonlocal registers
        name, body = match.group(1), match.group(0)
        if not _REGISTER.search(body):
            return body
        ports = [port for line in _OUTPUT.findall(body) for port in re.split(r"[\s,]+", line) if port]
        if not ports:
            raise InputError(f"kit models {source}: flip-flop {name} declares no output")
        for port in ports:
            body, count = re.subn(rf"^(\s*)buf\s*\(\s*{port}\s*,", rf"\g<1>buf #({CLOCK_TO_Q}) ({port},", body,
                                  flags=re.M)
            if count != 1:
                raise InputError(f"kit models {source}: flip-flop {name} drives {port} from {count} buffers, "
                                 f"1 expected")
        registers += 1
        return body

    if len(_MODULE.findall(text)) != len(re.findall(r"^module\b", text, re.M)):
        raise InputError(f"kit models {source}: a module without endmodule")
    delayed = _MODULE.sub(delay, text)
    if registers == 0:
        raise InputError(f"kit models {source}: no flip-flop")
    return delayed


def bench_models(out_dir):
    """The kit's models as the bench reads them, the cells as a copy in out_dir."""
    cells, primitives = kit_models()

    # Give every kit flip-flop a small clock-to-Q delay. In a zero-delay run of a netlist the
    # registers' outputs and the hold latches' enable otherwise change in the same time step, and
    # which comes first depends on the buffers of the clock tree in front of each.
    copy = out_dir / BENCH_CELLS
    copy.write_text(delayed_registers(cells.read_text(errors="replace"), cells))
    return [copy, primitives]


def design_sources(netlist, out_dir):
    """The RTL, or the netlist with empty models of the cells that have no logic."""
    if netlist is None:
        return list(RTL)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"netlist {netlist}: no such file")
    physical = out_dir / PHYSICAL_MODELS
    physical.write_text("".join(f"module {name} ();\nendmodule\n" for name in EMPTY_CELLS))
    return [netlist, physical]


# ----------------------------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------------------------

def _compiler_lines(log):
    """Error lines of the compile log, less the kit's notices."""
    # Icarus prints a "sorry: ifnone" notice for every edge path with ifnone in the kit's file,
    # even without -gspecify. They say nothing about the design.
    lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines()
             if line.strip() and "sorry: ifnone" not in line]
    errors = [line for line in lines if "error" in line.lower() or "missing" in line.lower()]
    return (errors or lines or ["empty log"])[:SHOWN]


def simulate(sources, out_dir, cycles, seed):
    """Compile the bench with the sources and run it. Returns the printout and the run log."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        raise ToolError("iverilog or vvp not found on PATH")
    for path in CELL_MODELS + BENCH:
        if not path.is_file():
            raise ToolError(f"{path} missing")

    # Absolute paths, as the tools run in the output folder
    out_dir = Path(out_dir).resolve()
    sources = [Path(path).resolve() for path in [*sources, *CELL_MODELS, *BENCH]]

    # Read the kit's files as libraries, so that only the cells in use are elaborated. A module
    # that no file defines still stops the compile.
    image = out_dir / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    compile_log = out_dir / "compile.log"
    command = [iverilog, "-g2005", "-s", TOP, "-o", str(image), *map(str, sources)]
    for path in bench_models(out_dir):
        command += ["-l", str(path)]
    result = files.run_logged("iverilog", command, out_dir, None, compile_log, COMPILE_TIMEOUT_S)
    if result.returncode != 0 or not image.is_file():
        raise ToolError(f"iverilog exited with {result.returncode}: {' | '.join(_compiler_lines(compile_log))}",
                        log=compile_log)

    run_log = out_dir / "run.log"
    command = [vvp, "-n", str(image), f"+cycles={cycles}", f"+seed={seed}"]
    result = files.run_logged("vvp", command, out_dir, None, run_log, RUN_TIMEOUT_S)
    if result.returncode != 0:
        raise ToolError(f"vvp exited with {result.returncode}", log=run_log)
    return run_log.read_text(errors="replace"), run_log


# ----------------------------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------------------------

def read_summary(text, cycles, seed):
    """The bench's summary. A missing, garbled or inconsistent printout raises ToolError."""
    shown, found = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if found is not None:
            raise ToolError(f"bench line {number}: text after the summary line")
        if _MISMATCH.fullmatch(line):
            shown.append(line)
            continue
        match = _SUMMARY.fullmatch(line)
        if match is None:
            raise ToolError(f"bench line {number} unparsed: {line.strip()!r}")
        found = Summary(*map(int, match.groups()), tuple(shown))

    if found is None:
        raise ToolError("bench printed no summary line")
    if found.cycles != cycles:
        raise ToolError(f"bench ran {found.cycles} cycles, {cycles} were asked")
    if found.seed != seed:
        raise ToolError(f"bench ran with seed {found.seed}, {seed} was asked")
    if found.writes == 0 or found.reads == 0:
        raise ToolError(f"bench made {found.writes} writes and {found.reads} reads, both must be above zero")
    if found.writes > cycles or found.reads > cycles or found.mismatches > found.reads:
        raise ToolError(f"bench summary inconsistent: {found.writes} writes, {found.reads} reads and "
                        f"{found.mismatches} mismatches in {found.cycles} cycles")
    if len(shown) != min(found.mismatches, BENCH_SHOWN):
        raise ToolError(f"bench printed {len(shown)} mismatch lines for {found.mismatches} mismatches")
    return found


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def _arguments(argv):
    common = ArgumentParser(add_help=False)
    common.add_argument("--out", required=True, help="folder for the compiled bench and the logs")
    common.add_argument("--cycles", type=int, default=CYCLES, help=f"at least {DIRECTED}")
    common.add_argument("--seed", type=int, default=SEED)

    parser = ArgumentParser(prog=GENERATOR)
    sources = parser.add_subparsers(dest="source", required=True, metavar="SOURCE")
    sources.add_parser("rtl", parents=[common], help="the glue's RTL")
    netlist = sources.add_parser("netlist", parents=[common], help="a netlist of the glue, such as 6_final.v")
    netlist.add_argument("netlist", metavar="NETLIST")

    args = parser.parse_args(argv)
    if args.cycles < DIRECTED:
        raise InputError(f"--cycles {args.cycles}: the bench's directed sequence alone takes {DIRECTED}")
    return args


def main(argv=None):
    try:
        args      = _arguments(argv)
        out_dir   = files.output_folder(args.out)
        netlist   = getattr(args, "netlist", None)
        source    = "rtl" if netlist is None else netlist
        sources   = design_sources(netlist, out_dir)
        text, log = simulate(sources, out_dir, args.cycles, args.seed)
        summary   = read_summary(text, args.cycles, args.seed)
    except (InputError, ToolError) as exc:
        print(f"blocksim: {exc}", file=sys.stderr)
        return exc.exit_code

    print(summary.line(source))
    if summary.mismatches:
        for line in summary.shown:
            print(f"blocksim: {line}", file=sys.stderr)
        print(f"blocksim: {DESIGN} {source}: {summary.mismatches} of {summary.reads} reads mismatched "
              f"(log: {log})", file=sys.stderr)
        return FAILED
    return 0


if __name__ == "__main__":
    sys.exit(main())
