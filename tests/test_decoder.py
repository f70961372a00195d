# Mode decoder tests

import filecmp
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD_SCRIPT = RTL / "build_cosim.sh"
FAULT = ROOT / "tests" / "faults" / "swapped_enables.patch"

GROUP_LINES = (
    "mode_decoder_tb: power-up reset passed",
    "mode_decoder_tb: 32 codes with every path_on passed",
    "mode_decoder_tb: 64 raw modes passed",
    "mode_decoder_tb: 8 resets during a load passed",
    "mode_decoder_tb: 2048 edges with load low passed",
)
SMOKE_LINE = "build_cosim: smoke deck read en_a=111 en_b=000 after code 7 on path A"

# A stub ngspice for the d_cosim cases
# It stands in for vlnggen so that vlnggen runs once in this file, and passes
# the smoke deck to the real ngspice with the scripts folder given.
STUB = """#!/usr/bin/env bash
set -euo pipefail
if [ "$1" = "-b" ]; then
    SPICE_SCRIPTS={scripts} exec {ngspice} "$@"
fi
{vlnggen}
"""


def require(*tools):
    """Fail, never skip, when a tool is missing."""
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH", pytrace=False)


def run(command, **options):
    print(f"running {' '.join(str(part) for part in command)}")
    done = subprocess.run([str(part) for part in command], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, **options)
    output = done.stdout + done.stderr
    print(f"exit {done.returncode}, {len(output.splitlines())} lines of output")
    return done.returncode, output


def run_testbench(rtl, workdir):
    """Compile and run the testbench on the decoder in rtl; return the stage reached, exit code and output."""
    require("iverilog", "vvp")
    binary = Path(workdir) / "mode_decoder_tb"
    code, output = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary,
                        Path(rtl) / "mode_decoder_tb.v", Path(rtl) / "mode_decoder.v"])
    if code != 0:
        print(output)
        return "compile", code, output
    code, output = run(["vvp", "-n", binary])
    print(output)
    return "run", code, output


def copy_rtl(tmp_path):
    copy = tmp_path / "repo"
    shutil.copytree(RTL, copy / "rtl")
    return copy


def apply_fault(copy):
    """Apply the planted bug to a copy of rtl/ with patch -p1."""
    require("patch")
    with FAULT.open() as patch_file:
        done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], cwd=copy, stdin=patch_file,
                              capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(f"patch -p1 < {FAULT.name}: exit {done.returncode}\n{output}")
    return done.returncode, output


def run_build_cosim(build_dir, path=None, **environment):
    """Run build_cosim.sh into build_dir; return the exit code and output."""
    settings = dict(os.environ, **environment)
    if path is not None:
        settings["PATH"] = path
    code, output = run([shutil.which("bash"), BUILD_SCRIPT, build_dir], env=settings)
    print(output)
    return code, output


def assert_refused(code, output, reason):
    """The build failed and every line of its own starts with build_cosim:."""
    assert code != 0, "build_cosim.sh exited 0"
    assert reason in output, f"no '{reason}' in:\n{output}"
    strays = [line for line in output.splitlines() if line and not line.startswith("build_cosim: ")]
    assert not strays, f"lines without the build_cosim: prefix: {strays}"


# Testbench on the RTL

def test_testbench_passes_on_the_decoder(tmp_path):
    stage, code, output = run_testbench(RTL, tmp_path)
    assert (stage, code) == ("run", 0), output
    lines = output.splitlines()
    for line in GROUP_LINES:
        assert line in lines, f"no '{line}' in:\n{output}"
    assert "mode_decoder_tb: PASS" in lines, output
    assert "FAIL" not in output, output


# Planted bug

def test_fault_patch_applies_cleanly_to_the_decoder_only(tmp_path):
    header = FAULT.read_text().splitlines()[0]
    assert header.startswith("Deliberate test bug"), header
    targets = [line.split()[1] for line in FAULT.read_text().splitlines() if line.startswith(("--- ", "+++ "))]
    assert targets == ["a/rtl/mode_decoder.v", "b/rtl/mode_decoder.v"], targets

    copy = copy_rtl(tmp_path)
    repo_text = (RTL / "mode_decoder.v").read_text()
    code, output = apply_fault(copy)
    assert code == 0, output
    assert output.strip() == "patching file rtl/mode_decoder.v", f"patch did not apply cleanly:\n{output}"

    # Compare the copy file by file with rtl/
    changed = [path.name for path in sorted((copy / "rtl").iterdir())
               if not filecmp.cmp(path, RTL / path.name, shallow=False)]
    added = sorted(set(path.name for path in (copy / "rtl").iterdir()) - set(path.name for path in RTL.iterdir()))
    print(f"changed {changed}, added {added}")
    assert changed == ["mode_decoder.v"] and not added, (changed, added)
    assert (RTL / "mode_decoder.v").read_text() == repo_text, "the repository decoder changed"


def test_testbench_catches_swapped_enables(tmp_path):
    copy = copy_rtl(tmp_path)
    code, output = apply_fault(copy)
    assert code == 0, output
    stage, code, output = run_testbench(copy / "rtl", tmp_path)
    assert stage == "run", f"the patched decoder did not compile:\n{output}"
    assert code != 0, "vvp exited 0 on the swapped enables"
    failures = [line for line in output.splitlines() if line.startswith("mode_decoder_tb: FAIL")]
    assert len(failures) == 1, output
    assert "raw=0 path_on=01 code=001" in failures[0], failures[0]
    assert "mode_decoder_tb: expected en_a=001 en_b=000, got en_a=010 en_b=000" in output, output
    assert "mode_decoder_tb: PASS" not in output


# Missing or garbled decoder

def test_testbench_fails_without_the_decoder(tmp_path):
    copy = copy_rtl(tmp_path)
    (copy / "rtl" / "mode_decoder.v").unlink()
    stage, code, output = run_testbench(copy / "rtl", tmp_path)
    assert (stage, code != 0) == ("compile", True), output
    assert "mode_decoder.v" in output, output


def test_testbench_fails_on_a_garbled_decoder(tmp_path):
    copy = copy_rtl(tmp_path)
    decoder = copy / "rtl" / "mode_decoder.v"
    text = decoder.read_text()
    decoder.write_text(text[:len(text) // 2])
    print(f"cut {decoder.name} to its first {len(text) // 2} characters")
    stage, code, output = run_testbench(copy / "rtl", tmp_path)
    assert (stage, code != 0) == ("compile", True), output
    assert "error" in output.lower(), output


# Cosimulation build

@pytest.fixture(scope="module")
def cosim_build(tmp_path_factory):
    """Build the decoder library once for the module."""
    require("bash", "ngspice", "verilator")
    build_dir = tmp_path_factory.mktemp("cosim") / "rtl"
    code, output = run_build_cosim(build_dir)
    return build_dir, code, output


def test_build_cosim_builds_and_reads_the_smoke_deck(cosim_build):
    build_dir, code, output = cosim_build
    assert code == 0, output
    assert SMOKE_LINE in output.splitlines(), output
    assert (build_dir / "mode_decoder.so").is_file()
    assert (build_dir / "vlnggen.log").is_file(), "no vlnggen log in the build folder"
    assert "Verilator" not in output, "the vlnggen log reached the terminal"


def test_build_cosim_lets_the_swapped_fault_reach_the_bench(tmp_path):
    # The fault of driver_pair.toml rebuilds the patched decoder with make decoder.
    # Its smoke deck must pass, so that the modes bench, not the build, meets it.
    require("bash", "ngspice", "verilator")
    copy = copy_rtl(tmp_path)
    code, output = apply_fault(copy)
    assert code == 0, output
    settings = dict(os.environ)
    code, output = run([shutil.which("bash"), copy / "rtl" / "build_cosim.sh", tmp_path / "build"], env=settings)
    print(output)
    assert code == 0, output
    assert SMOKE_LINE in output.splitlines(), output


def test_build_cosim_names_vlnggen_when_it_is_missing(tmp_path):
    require("bash", "ngspice", "verilator")
    empty = tmp_path / "scripts"
    empty.mkdir()
    code, output = run_build_cosim(tmp_path / "rtl", NGSPICE_SCRIPTS=str(empty))
    assert_refused(code, output, f"build_cosim: no vlnggen script at {empty / 'vlnggen'}")
    assert not (tmp_path / "rtl" / "mode_decoder.so").exists()


@pytest.mark.parametrize("missing, present", [("verilator", ("ngspice", "dirname")),
                                              ("ngspice", ("verilator", "dirname"))])
def test_build_cosim_names_a_missing_tool(tmp_path, missing, present):
    require("bash", *present)
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in present:
        (tools / tool).symlink_to(shutil.which(tool))
    code, output = run_build_cosim(tmp_path / "rtl", path=str(tools))
    assert_refused(code, output, f"build_cosim: {missing} is not on PATH")


def ngspice_scripts():
    ngspice = Path(shutil.which("ngspice")).resolve()
    scripts = ngspice.parent.parent / "share" / "ngspice" / "scripts"
    if not (scripts / "spinit").is_file():
        pytest.fail(f"no spinit in {scripts}", pytrace=False)
    return ngspice, scripts


def run_with_stub(tmp_path, smoke_scripts, vlnggen):
    """Run build_cosim.sh with the stub ngspice first on PATH; return the exit code, output and smoke log."""
    ngspice, scripts = ngspice_scripts()
    tools = tmp_path / "bin"
    tools.mkdir()
    stub = tools / "ngspice"
    stub.write_text(STUB.format(scripts=smoke_scripts, ngspice=ngspice, vlnggen=vlnggen))
    stub.chmod(0o755)

    # Point NGSPICE_SCRIPTS past the stub at the real vlnggen
    build_dir = tmp_path / "rtl"
    code, output = run_build_cosim(build_dir, path=f"{tools}{os.pathsep}{os.environ['PATH']}",
                                   NGSPICE_SCRIPTS=str(scripts))
    assert "stub ngspice:" in (build_dir / "vlnggen.log").read_text(), "the stub did not run"
    smoke_log = build_dir / "cosim_smoke.log"
    assert smoke_log.is_file(), "the smoke deck did not run"
    return code, output, smoke_log.read_text()


def test_build_cosim_names_d_cosim_when_ngspice_lacks_it(tmp_path, cosim_build):
    built, code, output = cosim_build
    assert code == 0, f"the fixture build failed, so the stub has no library to copy:\n{output}"
    ngspice, scripts = ngspice_scripts()

    # Write a spinit without the digital code models
    reduced = tmp_path / "scripts"
    reduced.mkdir()
    kept = [line for line in (scripts / "spinit").read_text().splitlines() if "digital.cm" not in line]
    (reduced / "spinit").write_text("\n".join(kept) + "\n")

    copy = (f'echo "stub ngspice: copying mode_decoder.so from {built}"\n'
            f"cp -r {built}/mode_decoder.so {built}/mode_decoder_obj_dir .")
    code, output, smoke_log = run_with_stub(tmp_path, reduced, copy)
    assert "Unknown model type d_cosim - ignored" in smoke_log, smoke_log
    assert_refused(code, output, "build_cosim: ngspice could not run the decoder under d_cosim "
                                 "(Unknown model type d_cosim - ignored)")


def test_build_cosim_names_d_cosim_when_the_library_does_not_load(tmp_path):
    require("bash", "ngspice", "verilator")
    ngspice, scripts = ngspice_scripts()

    # Write a library that dlopen refuses
    # ngspice exits 0 on this deck with every enable at zero.
    garbage = ('echo "stub ngspice: writing a mode_decoder.so that is not a library"\n'
               'echo "not a library" > mode_decoder.so')
    code, output, smoke_log = run_with_stub(tmp_path, scripts, garbage)
    assert "d_cosim failed to load simulation binary ./mode_decoder.so" in smoke_log, smoke_log
    assert_refused(code, output, "build_cosim: ngspice could not run the decoder under d_cosim "
                                 "(Instance: adecoder   Message: d_cosim failed to load simulation binary")
