import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTER = [ROOT / "bench" / "tester.sv", ROOT / "bench" / "search_top.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_bench(folder, top, sources):
    out = folder / f"{top}.vvp"
    run = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-I", str(ROOT / "tests" / "rtl"), "-s", top, "-o", str(out),
                          *map(str, sources)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return out


def simulate(vvp_file, *plusargs):
    run = subprocess.run([tool("vvp"), "-n", str(vvp_file), *plusargs], capture_output=True, text=True, timeout=300)
    text = run.stdout + run.stderr
    failures = [line for line in text.splitlines() if re.match(r"\s*(FAIL|FATAL|ERROR)", line)]
    assert run.returncode == 0, text
    assert not failures, "\n".join(failures)
    assert re.search(r"(?m)^PASS \w+: [1-9]\d* checks, 0 failures$", text), text
    return text


def test_trim_logic(tmp_path):
    bench = compile_bench(tmp_path, "tb_trim_logic", [*RTL, ROOT / "tests" / "rtl" / "tb_trim_logic.sv"])
    simulate(bench)


@pytest.mark.parametrize("plusargs", [(), ("+target_13", "+release_ns=1234567")])
def test_tester_with_logic(tmp_path, plusargs):
    bench = compile_bench(tmp_path, "tb_search_top", [*RTL, *TESTER, ROOT / "tests" / "rtl" / "tb_search_top.sv"])
    simulate(bench, *plusargs)


def test_build_script(tmp_path):
    run = subprocess.run(["sh", str(ROOT / "rtl" / "build_vvp.sh"), str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for top in ("trim_logic", "search_top"):
        text = (tmp_path / f"{top}.vvp").read_text(errors="replace")
        assert re.search(rf'\.scope module, "{top}" "{top}"', text), f"{top}.vvp has no {top} root"


def test_logic_bench(tmp_path):
    run = subprocess.run(["sh", str(ROOT / "bench" / "logic.sh"), str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.search(r"(?m)^bench_failures = 0$", run.stdout), run.stdout + run.stderr
