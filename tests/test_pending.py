import re

import pytest

from conftest import ROOT, listed_misses


def test_every_listed_miss_names_a_test():
    sources = "\n".join(path.read_text() for path in (ROOT / "tests").glob("test_*.py"))
    for name in listed_misses():
        function = name.split("[")[0]
        assert re.search(rf"^def {re.escape(function)}\(", sources, re.MULTILINE), name


@pytest.mark.parametrize("text, expected", [
    ("miss:test_one[tt_27]  the reason\n", {"test_one[tt_27]": "the reason"}),
    ("# miss:test_one  a comment\nlna24:spec:gain  not a miss\n", {}),
    ("miss:test_one\n", {"test_one": ""}),
])
def test_misses_read_from_the_list(tmp_path, text, expected):
    path = tmp_path / "pending"
    path.write_text(text)
    assert listed_misses(path) == expected


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "pending")
