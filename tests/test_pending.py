import pytest

from ovlet.pending import PendingError, accuracy_rows, check, read


def write_rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key", [
    "ovlet:reference:tt",
    "ovlet:arcs:sg13g2_dfrbp_2/tt/delay/x",
    "ovlet:arcs:sg13g2_dlhq_1/ss/slew",
    "delay:direct-run",
    "paths:timed-paths",
    "ovlet:unseen:ff",
    "ovlet:median:tt",
])
def test_accuracy_gate_is_flagged(tmp_path, key):
    path = write_rows(tmp_path, f"{key} not built yet\n")
    rows, problems = check(path)
    assert len(accuracy_rows(rows)) == 1
    assert len(problems) == 1
    assert key in problems[0]


@pytest.mark.parametrize("key", [
    "arcs:sg13g2_dfrbp_2/tt/setup_rising:D",
    "ovlet:liberty:ss/present",
    "ovlet:arcs:sg13g2_lgcp_1/ff/hold_rising:GATE",
])
def test_other_rows_are_not_flagged(tmp_path, key):
    path = write_rows(tmp_path, f"{key} not built yet\n")
    rows, problems = check(path)
    assert accuracy_rows(rows) == []
    assert problems == []


def test_rows_keep_line_and_reason(tmp_path):
    path = write_rows(tmp_path, "ovlet:liberty:ss/present slow corner not characterised\n\n"
                                "arcs:sg13g2_dllr_1/tt/recovery_rising:RESET_B  search not built\n")
    rows = read(path)
    assert [(row.line, row.key, row.reason) for row in rows] == [
        (1, "ovlet:liberty:ss/present", "slow corner not characterised"),
        (3, "arcs:sg13g2_dllr_1/tt/recovery_rising:RESET_B", "search not built"),
    ]


def test_missing_file_raises(tmp_path):
    with pytest.raises(PendingError):
        read(tmp_path / "pending")


def test_row_without_reason_raises(tmp_path):
    with pytest.raises(PendingError, match="no reason"):
        read(write_rows(tmp_path, "ovlet:liberty:ss/present\n"))
    with pytest.raises(PendingError, match="no reason"):
        read(write_rows(tmp_path, "ovlet:liberty:ss/present   \n"))


def test_unreadable_key_raises(tmp_path):
    with pytest.raises(PendingError, match="unreadable key"):
        read(write_rows(tmp_path, "liberty slow corner not characterised\n"))
    with pytest.raises(PendingError, match="unreadable key"):
        read(write_rows(tmp_path, "ovlet:liberty:ss/pre#sent slow corner\n"))


def test_duplicate_key_is_a_problem(tmp_path):
    path = write_rows(tmp_path, "ovlet:liberty:ss/present slow corner\n"
                                "ovlet:liberty:ff/present fast corner\n"
                                "ovlet:liberty:ss/present slow corner again\n")
    _, problems = check(path)
    assert problems == ["ovlet:liberty:ss/present stands twice"]
