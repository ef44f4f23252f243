import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_figure_read():
    text = "mismatch at 700 ns\nfailures = 3\nctrl_tb.sv:304: $finish called\n"
    assert logic_bench.read_figure("failures", text) == 3


def test_figure_names_kept_apart():
    text = "unknown_outputs = 7\nfailures = 0\n"
    assert logic_bench.read_figure("unknown_outputs", text) == 7
    assert logic_bench.read_figure("failures", text) == 0


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2 of 5\n",
    "failures = 0\nfailures = 0\n",
    "no_failures = 0\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("failures", text)


def test_benches_pass_on_the_design(tmp_path):
    assert logic_bench.run_all(tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_broken_design_fails_to_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module veedaz_ctrl (input logic clk;\nendmodule\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_all(tmp_path, rtl=broken)


def test_wrong_design_counts_failures(tmp_path):
    source = logic_bench.RTL.read_text()
    wrong = tmp_path / "wrong.sv"
    wrong.write_text(source.replace("{5{dec_sample}}", "{5{~dec_sample}}"))
    figures = logic_bench.run_all(tmp_path, rtl=wrong, benches=logic_bench.BENCHES[:1])
    assert figures["failures"] > 0


def test_level_loaded_trim_in_counts_failures(tmp_path):
    source = logic_bench.RTL.read_text()
    assert "end else if (load) begin" in source
    wrong = tmp_path / "level.sv"
    wrong.write_text(source.replace("end else if (load) begin", "end else if (load_sync) begin"))
    figures = logic_bench.run_all(tmp_path, rtl=wrong, benches=logic_bench.BENCHES[:1])
    assert figures["failures"] > 0
