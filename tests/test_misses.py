import shutil
import subprocess
import sys

import pytest

CASE = '''import pytest


@pytest.mark.parametrize("case", ["miss_assert", "miss_type", "miss_passes", "plain"])
def test_case(case):
    if case == "miss_assert":
        assert 1 == 2
    if case == "miss_type":
        raise TypeError("a crash in the body")
'''


def project(tmp_path, conftest, rows):
    """A copy of our conftest beside a pending list and one test file of listed and plain cases."""
    (tmp_path / "tests").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copyfile(conftest, tmp_path / "tests" / "conftest.py")
    (tmp_path / "tests" / "test_case.py").write_text(CASE)
    (tmp_path / "signoff" / "pending").write_text("".join(f"{row}\n" for row in rows))
    return tmp_path


def outcomes(folder, *arguments):
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", "--rootdir", str(folder), *arguments],
        cwd=folder, capture_output=True, text=True,
    )
    return done.returncode, done.stdout + done.stderr


@pytest.fixture
def conftest(root):
    return root / "tests" / "conftest.py"


def test_assertion_in_a_listed_miss_is_the_miss(tmp_path, conftest):
    folder = project(tmp_path, conftest, ["lamps:misses:miss_assert below its limit; tests/test_case.py"])
    code, out = outcomes(folder, "tests/test_case.py", "-k", "miss_assert or plain")
    assert code == 0, out
    assert "XFAIL tests/test_case.py::test_case[miss_assert]" in out


def test_other_exception_in_a_listed_miss_is_an_error(tmp_path, conftest):
    folder = project(tmp_path, conftest, ["lamps:misses:miss_type below its limit; tests/test_case.py"])
    code, out = outcomes(folder, "tests/test_case.py", "-k", "miss_type")
    assert code == 1, out
    assert "FAILED tests/test_case.py::test_case[miss_type]" in out and "TypeError" in out


def test_listed_miss_that_passes_fails(tmp_path, conftest):
    folder = project(tmp_path, conftest, ["lamps:misses:miss_passes below its limit; tests/test_case.py"])
    code, out = outcomes(folder, "tests/test_case.py", "-k", "miss_passes")
    assert code == 1, out
    assert "XPASS(strict)" in out


@pytest.mark.parametrize("row, words", [
    ("lamps:misses:miss_gone below its limit; tests/test_case.py", "listed misses match no test case: miss_gone"),
    ("lamps:misses:miss_assert below its limit", "does not end its reason with the test file"),
    ("lamps:misses:miss_assert below its limit; tests/test_absent.py", "names tests/test_absent.py, which does not exist"),
])
def test_bad_rows_fail_collection(tmp_path, conftest, row, words):
    folder = project(tmp_path, conftest, [row])
    code, out = outcomes(folder, "tests/test_case.py")
    assert code != 0 and words in out, out


def test_row_naming_another_file_fails(tmp_path, conftest):
    folder = project(tmp_path, conftest, ["lamps:misses:miss_assert below its limit; tests/test_other.py"])
    (folder / "tests" / "test_other.py").write_text("def test_other():\n    pass\n")
    code, out = outcomes(folder, "tests/test_case.py")
    assert code != 0 and "names tests/test_other.py, and the case is in tests/test_case.py" in out, out


def test_single_case_by_node_id_leaves_the_rest_of_its_file(tmp_path, conftest):
    folder = project(tmp_path, conftest, [
        "lamps:misses:miss_assert below its limit; tests/test_case.py",
        "lamps:misses:miss_type below its limit; tests/test_case.py",
    ])
    code, out = outcomes(folder, "tests/test_case.py::test_case[plain]")
    assert code == 0, out
