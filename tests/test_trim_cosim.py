import numpy as np
import pytest

from measure import trim_cosim

VDD = 3.3


def search_run(codes=(16, 24, 20, 18, 17), result=17, step=15e-6, start=0.7e-6, stop=95e-6, level=9.004):
    time = np.linspace(0, stop, 95001)
    code = np.zeros_like(time)
    busy = np.zeros_like(time)
    done = np.zeros_like(time)
    end = start + len(codes) * step
    for number, trial in enumerate(codes):
        code[time >= start + number * step] = trial
    code[time >= end] = result
    busy[(time >= start) & (time < end)] = VDD
    done[time >= end] = VDD
    return {
        "time": time,
        "v(vout)": level + 0.002 * np.sin(2 * np.pi * 10e6 * time),
        "code": code,
        "v(busy)": busy,
        "v(done)": done,
        "v(hold)": np.zeros_like(time),
        "v(preset)": np.zeros_like(time),
        "vdd_level": np.full_like(time, VDD),
    }


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_search_reads_trials_result_and_output(capsys):
    trim_cosim.search(search_run())
    found = figures(capsys)
    assert found["result_code"] == 17
    assert found["vout_result_v"] == pytest.approx(9.004, abs=1e-4)
    assert found["error_mv"] == pytest.approx(4.0, abs=0.1)
    assert found["search_us"] == pytest.approx(75.0, abs=0.01)
    assert found["restarts"] == 0


def test_kept_last_bit_is_not_a_sixth_trial(capsys):
    trim_cosim.search(search_run(codes=(16, 8, 12, 14, 15), result=15, level=8.996))
    found = figures(capsys)
    assert found["result_code"] == 15
    assert found["error_mv"] == pytest.approx(-4.0, abs=0.1)


def test_trials_in_order():
    run = search_run(codes=(16, 8, 4, 6, 7), result=6)
    steps, end = trim_cosim.trials(run["time"], run["code"], run["v(busy)"], VDD / 2)
    assert [trial for _, trial in steps] == [16, 8, 4, 6, 7]
    assert steps[1][0] == pytest.approx(15.7e-6, abs=2e-9)
    assert end == pytest.approx(75.7e-6, abs=2e-9)


def test_four_trials_fail():
    with pytest.raises(trim_cosim.CosimError):
        trim_cosim.search(search_run(codes=(16, 24, 20, 20, 21), result=21))


def test_search_that_never_starts_fails():
    run = search_run()
    run["v(busy)"] = np.zeros_like(run["time"])
    with pytest.raises(trim_cosim.CosimError):
        trim_cosim.search(run)


def test_search_still_running_fails():
    with pytest.raises(trim_cosim.CosimError):
        trim_cosim.search(search_run(step=20e-6))


def test_fractional_code_fails():
    run = search_run()
    run["code"] = run["code"] + 0.5
    with pytest.raises(trim_cosim.CosimError):
        trim_cosim.search(run)


def test_missing_vector_fails():
    run = search_run()
    del run["v(busy)"]
    with pytest.raises(trim_cosim.post.PostError):
        trim_cosim.search(run)


def test_passage_between_trials_is_not_a_trial(capsys):
    run = search_run(codes=(16, 8, 12, 10, 11), result=11)
    glitch = (run["time"] >= 45.7e-6) & (run["time"] < 45.703e-6)
    run["code"][glitch] = 8
    steps, _ = trim_cosim.trials(run["time"], run["code"], run["v(busy)"], VDD / 2)
    assert [trial for _, trial in steps] == [16, 8, 12, 10, 11]
