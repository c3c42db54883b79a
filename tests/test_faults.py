import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
SIGNOFF = ROOT / "signoff" / "ueno_vref.toml"
PYTHON = ROOT / ".venv" / "bin" / "python"
BLOCK = "circuits/ueno_vref/block.sp.j2"
SIZED = "circuits/ueno_vref/sized.toml"
MARK = "Deliberate test bug"


class PatchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def copy_tree(target):
    """Copy the files git tracks, and new ones it does not ignore, as they stand in the work tree."""
    listing = subprocess.run(
        [tool("git"), "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
        cwd=ROOT, capture_output=True, check=True,
    ).stdout.decode()
    for name in filter(None, listing.split("\0")):
        source = ROOT / name
        if not source.exists():
            continue
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target / name, follow_symlinks=False)
    return target


def apply(patch, tree, dry_run=True):
    """Apply a patch with patch -p1 and no fuzz, and raise PatchError unless every hunk lands exactly."""
    # patch exits 0 on a hunk placed at an offset, so every line it prints must name a file and nothing else.
    command = [tool("patch"), "-p1", "--fuzz=0", "--forward", "--batch",
               "--no-backup-if-mismatch", "-i", str(patch)]
    if dry_run:
        command.append("--dry-run")
    result = subprocess.run(command, cwd=tree, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    lines = output.splitlines()
    clean = re.compile(r"(checking|patching) file \S+$")
    if result.returncode != 0 or not lines or not all(clean.match(line) for line in lines):
        raise PatchError(f"{patch.name} does not apply cleanly (exit {result.returncode}):\n{output}")
    return output


def header(patch):
    lines = patch.read_text().splitlines()
    end = next((index for index, line in enumerate(lines) if line.startswith(("diff ", "--- "))), len(lines))
    return lines[:end]


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def section(text, title):
    """Instance lines under one '* title' comment of a rendered netlist."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("*") or line.startswith("."):
            inside = line == f"* {title}"
        elif inside and line.startswith("X"):
            lines.append(line)
    return lines


def device(line):
    return line.split()[0][1:].split("_")[0]


def render(tree, output):
    assert PYTHON.exists(), f"{PYTHON} is missing; run make venv"
    environment = dict(os.environ, PYTHONPATH=str(tree))
    result = subprocess.run(
        [str(PYTHON), "-m", "lamps", "netlist", BLOCK, SIZED, str(output)],
        cwd=tree, env=environment, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    return output.read_text()


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return copy_tree(tmp_path_factory.mktemp("tree"))


def test_faults_are_present():
    assert PATCHES, f"no patches in {FAULTS}"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_without_fuzz_or_offset(patch, tree):
    assert apply(patch, tree)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    lines = header(patch)
    assert lines and lines[0].startswith(f"{MARK}: "), f"{patch.name} does not open with '{MARK}:'"
    assert lines[-1] == "", f"{patch.name} has no blank line between its header and the diff"

    added = [line for line in patch.read_text().splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert any(MARK in line for line in added), f"{patch.name} leaves no '{MARK}' comment in the changed file"


def test_signoff_lists_every_fault():
    faults = tomllib.loads(SIGNOFF.read_text())["fault"]
    listed = [fault["patch"] for fault in faults]
    assert len(listed) == len(set(listed)), "a patch is listed twice"
    for name in listed:
        assert (ROOT / name).is_file(), f"{name} is listed in {SIGNOFF.name} but missing"
    assert sorted(listed) == [path.relative_to(ROOT).as_posix() for path in PATCHES]


def offset(text):
    return re.sub(r"^@@ -(\d+)", lambda match: f"@@ -{int(match.group(1)) + 3}", text, flags=re.M)


def changed_context(text):
    return text.replace('\n {{- mos("Mn7"', '\n {{- mos("Mn6"', 1)


def truncated(text):
    return text[:text.index("-{{ \"XCk\" }}")]


def garbled(text):
    return text[:text.index("\ndiff ")] + "\n"


@pytest.mark.parametrize("spoil", [offset, changed_context, truncated, garbled], ids=lambda spoil: spoil.__name__)
def test_a_patch_that_does_not_apply_cleanly_is_caught(spoil, tree, tmp_path):
    original = (FAULTS / "startup_removed.patch").read_text()
    spoiled = spoil(original)
    assert spoiled != original
    patch = tmp_path / "spoiled.patch"
    patch.write_text(spoiled)

    with pytest.raises(PatchError):
        apply(patch, tree)


def test_startup_removed_takes_out_the_start_up_branch_alone(tmp_path):
    copy = copy_tree(tmp_path / "tree")
    before = render(copy, tmp_path / "before.spice")
    startup = section(before, "Start-up")
    assert startup, "the block has no start-up devices to remove"

    apply(FAULTS / "startup_removed.patch", copy, dry_run=False)
    after = render(copy, tmp_path / "after.spice")

    removed = {device(line) for line in startup}
    assert not [line for line in instances(after) if device(line) in removed]
    assert not [line for line in instances(after) if "su" in line.split()[1:]]
    assert instances(after) == [line for line in instances(before) if line not in startup]
