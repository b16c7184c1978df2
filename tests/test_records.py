"""Cases of the data lines that olatune.procedure.read_ac and olatune.trim.read_record share
(olatune.records)."""

import pytest

from olatune.procedure import TrimError, read_ac
from olatune.records import data_lines
from olatune.trim import read_record


def test_blanks_and_comment_lines_skipped(tmp_path):
    rec = tmp_path / "rec.txt"
    rec.write_text("# head\n\n 1 2  \n   # indented\n3 4 # note\n")
    assert list(data_lines(rec)) == [(3, "1 2"), (5, "3 4 # note")]
    assert list(data_lines(rec, inline_comments=True)) == [(3, "1 2"), (5, "3 4")]


def test_each_reader_keeps_its_own_comments_and_errors(tmp_path):
    rec = tmp_path / "rec.txt"
    rec.write_text("# code fc_MHz\n0 9.5 # first\n\n1 9.9\n")
    assert read_record(rec) == ([0, 1], [9.5, 9.9])
    ac = tmp_path / "ac.txt"
    ac.write_text("# f re im\n1e6 0.1 0.2\n2e6 0.1 0.3 # note\n")
    with pytest.raises(TrimError, match="ac.txt:3: expected 3 numbers"):
        read_ac(ac)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 9.5\n1 9.9 10.1\n")
    with pytest.raises(ValueError, match="bad.txt:2: expected two columns"):
        read_record(bad)
