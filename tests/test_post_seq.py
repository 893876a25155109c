"""Tests of post/seq.py on hand-written logs of the two Icarus benches."""

CHECK = """seq_check: parameters from nutrad_model.params, N_BIAS 6, N_SETTLE 20
seq_check: FAIL at 2500.0 ns: BIAS after 1 clock edges, expected OFF
seq_check: checks = {checks}
seq_check: failures = {failures}
seq_check: done
"""

RESET = """seq_reset: samples = 13957
seq_reset: wakeups_rtl = {rtl}
seq_reset: wakeups_gates = {gates}
seq_reset: unknown_outputs = {unknown}
seq_reset: done
"""


def write(folder, checks=2079, failures=0, rtl=3, gates=3, unknown=0, check=None, reset=None):
    (folder / "seq_check.log").write_text(
        check if check is not None else CHECK.format(checks=checks, failures=failures))
    (folder / "seq_reset.log").write_text(
        reset if reset is not None else RESET.format(rtl=rtl, gates=gates, unknown=unknown))


def test_clean_run(post, tmp_path):
    write(tmp_path)
    r = post.run("seq", tmp_path)
    assert r["failures"] == 0
    assert r["checks"] == 2079
    assert r["unknown_outputs"] == 0


def test_counts_are_passed_as_given(post, tmp_path):
    write(tmp_path, checks=2065, failures=39, unknown=2)
    r = post.run("seq", tmp_path)
    assert r["failures"] == 39
    assert r["checks"] == 2065
    assert r["unknown_outputs"] == 2


def test_unknown_outputs_count_even_when_a_netlist_never_woke(post, tmp_path):
    write(tmp_path, rtl=0, unknown=3)
    assert post.run("seq", tmp_path)["unknown_outputs"] == 3


def test_reset_stuck_with_no_unknown_fails(post, tmp_path):
    write(tmp_path, gates=0)
    r = post.run("seq", tmp_path)
    assert r.code != 0 and "wakeups_gates" in r.err
    write(tmp_path, rtl=2)
    assert post.run("seq", tmp_path).code != 0


def test_missing_logs_fail(post, tmp_path):
    write(tmp_path)
    (tmp_path / "seq_reset.log").unlink()
    r = post.run("seq", tmp_path)
    assert r.code != 0 and "seq_reset.log" in r.err and r.out == ""
    write(tmp_path)
    (tmp_path / "seq_check.log").unlink()
    assert post.run("seq", tmp_path).code != 0


def test_log_cut_before_done_fails(post, tmp_path):
    write(tmp_path, check=CHECK.format(checks=10, failures=0).replace("seq_check: done\n", ""))
    r = post.run("seq", tmp_path)
    assert r.code != 0 and "done" in r.err
    write(tmp_path, reset=RESET.format(rtl=3, gates=3, unknown=0).replace("seq_reset: done\n", ""))
    assert post.run("seq", tmp_path).code != 0


def test_missing_or_repeated_count_fails(post, tmp_path):
    write(tmp_path, check=CHECK.format(checks=10, failures=0).replace("seq_check: failures = 0\n", ""))
    r = post.run("seq", tmp_path)
    assert r.code != 0 and "failures" in r.err
    write(tmp_path, check=CHECK.format(checks=10, failures=0) + "seq_check: failures = 0\n")
    assert post.run("seq", tmp_path).code != 0


def test_garbled_counts_fail(post, tmp_path):
    write(tmp_path, check=CHECK.format(checks=0, failures=0))
    assert post.run("seq", tmp_path).code != 0
    write(tmp_path, check=CHECK.format(checks=5, failures=9))
    assert post.run("seq", tmp_path).code != 0
    write(tmp_path, reset=RESET.format(rtl=3, gates=3, unknown="x"))
    assert post.run("seq", tmp_path).code != 0
