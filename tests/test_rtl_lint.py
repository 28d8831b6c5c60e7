import subprocess

from bench.logic.logic_reset import RTL_SOURCES


def test_rtl_lints_clean():
    print(f"linting {len(RTL_SOURCES)} RTL files", flush=True)
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "txclk_ctrl", *map(str, RTL_SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr
