import pytest

from measure import sequencer_bench


def test_counts_of_a_finished_run():
    text = "pass tt, settle 0\nFAIL tt, settle 1: busy for 4 clocks\ncases = 42\nfailures = 1\n"
    assert sequencer_bench.figures(text) == {"cases": 42, "failures": 1}


@pytest.mark.parametrize("text", [
    "cases = 42\n",
    "failures = 0\n",
    "cases = 42\nfailures = none\n",
    "cases = 42\nfailures = 0\nfailures = 0\n",
    "cases = 0\nfailures = 0\n",
    "cases = 2\nfailures = 3\n",
    "",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.figures(text)


def test_missing_source_fails(tmp_path):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.run_corner(0, "tt", tmp_path, sources=(str(tmp_path / "absent.sv"),))


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.run_corner(0, "tt", tmp_path, sources=(str(broken),))
