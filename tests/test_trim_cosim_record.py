from measure import trim_cosim_record

TRIALS = [(1, 16, 0.65), (2, 24, 15.95), (3, 20, 31.25), (4, 18, 46.55), (5, 17, 61.85)]


def run_folder(tmp_path, result=16, trials=TRIALS):
    folder = tmp_path / "cosim"
    run = folder / "run" / "spec" / "trim_cosim" / "tt"
    run.mkdir(parents=True)
    (folder / "sim.log").write_text("trim_cosim tt: result_code=16\nreal 1236.00\nuser 1230.00\nsys 2.00\n")
    lines = [f"trial {step}: code {code} from {start:.2f} us" for step, code, start in trials]
    lines += ["search_us = 76.5", f"result_code = {result}", "vout_result_v = 9.00412", "error_mv = 4.12", "restarts = 0"]
    (run / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_record_of_a_search_that_ends_on_the_trim_code(tmp_path):
    record = tmp_path / "trim_cosim.md"
    assert trim_cosim_record.main([str(run_folder(tmp_path)), str(record)]) == 0
    text = record.read_text()
    assert "| 3 | 20 | 31.25 us |" in text
    assert "| VOUT at the result, last 5 us | 9.0041 V |" in text
    assert "20.6 min of wall time and 20.5 min of CPU" in text
    assert "ends on the same code." in text


def test_record_names_a_missed_code(tmp_path):
    record = tmp_path / "trim_cosim.md"
    trim_cosim_record.main([str(run_folder(tmp_path, result=17)), str(record)])
    assert "ends on code 17 instead, a miss." in record.read_text()


def test_search_with_too_few_trials_or_no_post_fails(tmp_path):
    record = tmp_path / "trim_cosim.md"
    folder = run_folder(tmp_path, trials=TRIALS[:4])
    assert trim_cosim_record.main([str(folder), str(record)]) == 1
    assert "The run failed." in record.read_text()
    (folder / "run" / "spec" / "trim_cosim" / "tt" / "post.log").unlink()
    assert trim_cosim_record.main([str(folder), str(record)]) == 1
    assert trim_cosim_record.main([str(folder)]) == 2
