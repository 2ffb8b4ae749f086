"""The report command line: the run's inputs against the files on disk, the
commit stamp, and a bad input that exits 1 and writes nothing.

Fixtures: tests/fixtures/signoff_report.json is build/signoff/nodomainleak/
report.json of a signoff run, trimmed to its version, name, verdict, area
figures, lvs check (without items) and inputs, with the two shifters' area
figures and schematic inputs added from the run at commit 41bbe31 (the
first with them drawn), the clamp-lows _2 and _4's from the run at
commit 3f53df8, and ndl__clamphi_2's and ndl__nand2slp_1's from the run on
the tree of commit 70094af (their hashes are rewritten by each test);
refpoint_values.csv is the
spec/values.csv of a signoff run.  Each test writes the files that the
inputs list into tmp_path with made-up contents and hashes them there; no
test reads the real build.  Git tests run in a repository made in tmp_path.
"""

import hashlib
import json
import os
import pathlib
import shutil
import subprocess

import pytest

from nodomainleak.report import area, cli, refpoint, run
from nodomainleak.report.cli import ReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures"
CASES = ROOT / "tests/cases"
RUN = "build/signoff/nodomainleak"


def git(repo, *args):
    return subprocess.run(["git", "-C", str(repo), "-c", "user.name=test", "-c", "user.email=test@invalid",
                           "-c", "commit.gpgsign=false", *args],
                          check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture(autouse=True)
def _no_outer_repository(tmp_path, monkeypatch):
    """git looks no higher than tmp_path's parent for a repository."""
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))


def write_run(root, edit=None):
    """A run folder under root: the report fixture with its inputs written under root and hashed.

    edit(report) may change the report before it is written.  Returns the run folder.
    """
    report = json.loads((FIXTURES / "signoff_report.json").read_text())
    for rel in report["inputs"]:
        f = root / rel
        f.parent.mkdir(parents=True, exist_ok=True)
        if rel.startswith("cells/") and rel.endswith(".spice"):
            shutil.copy(ROOT / rel, f)  # the area writer holds the size tables to these
        else:
            f.write_text(f"made-up contents of {rel}\n")
        report["inputs"][rel] = hashlib.sha256(f.read_bytes()).hexdigest()
    if edit:
        edit(report)
    run_dir = root / RUN
    (run_dir / "spec").mkdir(parents=True, exist_ok=True)
    (run_dir / "report.json").write_text(json.dumps(report))
    shutil.copy(FIXTURES / "refpoint_values.csv", run_dir / "spec/values.csv")
    return run_dir


# -- the run's inputs ------------------------------------------------------

def test_unchanged_inputs_pass(tmp_path):
    report = run.checked_report(write_run(tmp_path), tmp_path)
    assert report["figures"]["ndl__clamplo_1.area_um2"] == 7.5072  # the fixture's figure


def test_changed_input_fails(tmp_path):
    run_dir = write_run(tmp_path)
    (tmp_path / "cells/ndl__clamplo_1.spice").write_text("edited after the run\n")
    with pytest.raises(ReportError, match=r"cells/ndl__clamplo_1\.spice: changed since the run.*run signoff again"):
        run.checked_report(run_dir, tmp_path)
        pytest.fail("a changed input (cells/ndl__clamplo_1.spice) passed the hash check")


def test_missing_input_fails(tmp_path):
    run_dir = write_run(tmp_path)
    (tmp_path / "benches/refpoint.sp").unlink()
    with pytest.raises(ReportError, match=r"benches/refpoint\.sp: listed in .* but missing; run signoff again"):
        run.checked_report(run_dir, tmp_path)


def test_report_without_inputs_fails(tmp_path):
    run_dir = write_run(tmp_path, lambda r: r.pop("inputs"))
    with pytest.raises(ReportError, match=r"report\.json: no inputs section"):
        run.checked_report(run_dir, tmp_path)


def test_empty_or_garbled_inputs_fail(tmp_path):
    run_dir = write_run(tmp_path, lambda r: r.update(inputs={}))
    with pytest.raises(ReportError, match="no inputs section"):
        run.checked_report(run_dir, tmp_path)
    run_dir = write_run(tmp_path, lambda r: r["inputs"].update({"benches/refpoint.sp": "abc"}))
    with pytest.raises(ReportError, match=r"benches/refpoint\.sp: 'abc' is not a sha256"):
        run.checked_report(run_dir, tmp_path)
    run_dir = write_run(tmp_path, lambda r: r["inputs"].update({"../outside": "0" * 64}))
    with pytest.raises(ReportError, match="'../outside' is not a path inside the project"):
        run.checked_report(run_dir, tmp_path)


def test_report_that_is_not_an_object_fails(tmp_path):
    (tmp_path / "report.json").write_text("[1]")
    with pytest.raises(ReportError, match=r"report\.json: a list, not signoff's report object"):
        run.checked_report(tmp_path, tmp_path)


# -- the commit stamp -------------------------------------------------------

@pytest.fixture
def repo(tmp_path):
    """A repository with one commit: a source file, reports/area.md and a .gitignore of build/."""
    r = tmp_path / "repo"
    (r / "reports").mkdir(parents=True)
    (r / "src.py").write_text("x = 1\n")
    (r / "reports/area.md").write_text("# area\n")
    (r / ".gitignore").write_text("/build/\n")
    git(r, "init", "-q")
    git(r, "add", ".")
    git(r, "commit", "-q", "-m", "one")
    return r


def test_clean_tree_is_the_plain_short_hash(repo):
    assert cli.commit(repo) == git(repo, "rev-parse", "--short", "HEAD")


def test_edited_tree_is_dirty(repo):
    (repo / "src.py").write_text("x = 2\n")
    rev = cli.commit(repo)
    assert rev == git(repo, "rev-parse", "--short", "HEAD") + "-dirty", \
        f"an edited work tree was stamped {rev!r}, without -dirty"


def test_untracked_file_is_dirty(repo):
    (repo / "new.py").write_text("")
    assert cli.commit(repo).endswith("-dirty")


def test_reports_and_ignored_files_leave_it_clean(repo):
    (repo / "reports/area.md").write_text("# area, rewritten\n")
    (repo / "reports/refpoint.md").write_text("# new\n")
    (repo / "build").mkdir()
    (repo / "build/x.gds").write_text("")
    assert cli.commit(repo) == git(repo, "rev-parse", "--short", "HEAD")


def test_not_a_repository_fails(tmp_path):
    with pytest.raises(ReportError, match="git rev-parse --short HEAD in .* exited with"):
        rev = cli.commit(tmp_path)
        pytest.fail(f"commit() outside a repository returned {rev!r}, not a ReportError")


def test_repository_without_commits_fails(tmp_path):
    git(tmp_path, "init", "-q")
    with pytest.raises(ReportError, match="git rev-parse --short HEAD"):
        cli.commit(tmp_path)


def test_no_git_on_path_fails(repo, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(ReportError, match="git could not run"):
        cli.commit(repo)


def test_git_exiting_non_zero_fails(repo, tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "git").write_text("#!/bin/sh\necho broken >&2\nexit 3\n")
    (bin_dir / "git").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ReportError, match="exited with 3: broken"):
        cli.commit(repo)


# -- the writers' command line ------------------------------------------------

@pytest.fixture
def project(repo, monkeypatch):
    """repo with the real size tables, the locked limits and a run folder, committed but for
    build/; cwd is its root."""
    (repo / "cells").mkdir()
    for t in (ROOT / "cells").glob("*.toml"):
        shutil.copy(t, repo / "cells" / t.name)
    (repo / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/nodomainleak.limits.toml", repo / "signoff")
    write_run(repo)
    git(repo, "add", ".")
    git(repo, "commit", "-q", "-m", "inputs")
    monkeypatch.chdir(repo)
    return repo


def test_good_run_writes_both_tables(project):
    rev = git(project, "rev-parse", "--short", "HEAD")
    assert refpoint.main(["--run", RUN, "--out", "reports/refpoint.md"]) == 0
    text = (project / "reports/refpoint.md").read_text()
    assert "| ndl__clamplo_1 | SLEEP -> X |" in text
    assert f"`signoff run signoff/nodomainleak.toml` at commit {rev};" in text
    assert area.main(["--run", RUN, "--out", "reports/area.md"]) == 0
    text = (project / "reports/area.md").read_text()
    assert "| ndl__clamplo_1 | 7.507 | lpflow_isobufsrc_1 |" in text  # the fixture's 7.5072
    assert f"`signoff run signoff/nodomainleak.toml` at commit {rev};" in text


def test_edited_tree_is_named_dirty_in_the_report(project):
    (project / "src.py").write_text("x = 3\n")
    assert refpoint.main(["--run", RUN, "--out", "reports/refpoint.md"]) == 0
    rev = git(project, "rev-parse", "--short", "HEAD")
    assert f"at commit {rev}-dirty;" in (project / "reports/refpoint.md").read_text()


def test_values_of_another_run_fail(project, capsys):
    """`signoff sim` rewrites spec/values.csv alone: a values file whose numbers
    are not the report's figures is refused (1.99091 stands for a later run)."""
    values = project / RUN / "spec/values.csv"
    values.write_text(values.read_text().replace("1.93897", "1.99091"))
    rc = refpoint.main(["--run", RUN, "--out", "reports/refpoint.md"])
    err = capsys.readouterr().err
    assert rc == 1, f"values of another run were written into the report (exit {rc})"
    assert "is not of the run of report.json" in err


def test_size_table_changed_since_the_run_fails(project, capsys):
    """The device columns come from cells/*.toml, which signoff does not hash: a
    resize after the run gives another schematic than the one the run read."""
    toml = project / "cells/ndl__clamphi_1.toml"
    toml.write_text(toml.read_text().replace("w = 1.0", "w = 0.9", 1))
    rc = area.main(["--run", RUN, "--out", "reports/area.md"])
    assert rc == 1, f"a size table resized after the run went into the report (exit {rc})"
    assert "its schematic is not cells/ndl__clamphi_1.spice, which the run read" in capsys.readouterr().err


def test_run_without_the_schematic_fails(project, capsys):
    report = json.loads((project / RUN / "report.json").read_text())
    del report["inputs"]["cells/ndl__clamplo_1.spice"]
    (project / RUN / "report.json").write_text(json.dumps(report))
    assert area.main(["--run", RUN, "--out", "reports/area.md"]) == 1
    assert "the run read no cells/ndl__clamplo_1.spice" in capsys.readouterr().err


@pytest.mark.parametrize("writer", [area, refpoint], ids=["area", "refpoint"])
def test_changed_input_exits_1_and_writes_nothing(project, writer, capsys):
    (project / "benches/refpoint.sp").write_text("* edited after the run\n")
    out = project / "reports/new.md"
    assert writer.main(["--run", RUN, "--out", str(out)]) == 1
    assert not out.exists()
    assert "benches/refpoint.sp: changed since the run" in capsys.readouterr().err


@pytest.mark.parametrize("writer", [area, refpoint], ids=["area", "refpoint"])
def test_no_repository_exits_1(tmp_path, writer, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert writer.main(["--run", RUN, "--out", "r.md"]) == 1
    assert not (tmp_path / "r.md").exists()
    assert "git rev-parse --short HEAD" in capsys.readouterr().err


@pytest.mark.parametrize("writer", [area, refpoint], ids=["area", "refpoint"])
def test_missing_run_exits_1_and_writes_nothing(repo, writer, monkeypatch, capsys):
    monkeypatch.chdir(repo)
    assert writer.main(["--run", "build/none", "--out", "r.md"]) == 1
    assert not (repo / "r.md").exists()
    assert f"{writer.__name__}: build/none/report.json: no signoff report" in capsys.readouterr().err


def test_area_garbled_report_exits_1(repo, monkeypatch, capsys):
    monkeypatch.chdir(repo)
    (repo / "report.json").write_text("{not json")
    assert area.main(["--run", ".", "--out", "a.md"]) == 1
    assert not (repo / "a.md").exists()
    assert "report.json: not JSON" in capsys.readouterr().err


# -- file names in a report -------------------------------------------------

def test_a_kit_file_is_named_from_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit/pdk")
    assert cli.shown("/nokit/pdk/sky130A/libs.ref/a.lib", "/nokit/project") == "$PDK_ROOT/sky130A/libs.ref/a.lib"


def test_a_folder_beside_pdk_root_is_not_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit/pdk")
    assert cli.shown("/nokit/pdk2/a.lib", "/nokit/project") == "a.lib (outside the project)"


def test_without_pdk_root_a_kit_file_is_outside(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.shown("/nokit/pdk/a.lib", "/nokit/project") == "a.lib (outside the project)"


def test_a_project_file_is_named_from_the_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit/pdk")
    assert cli.shown("/nokit/project/build/lib/x.lib", "/nokit/project") == "build/lib/x.lib"
    assert cli.shown("build/lib/x.lib", "/nokit/project") == "build/lib/x.lib"


def test_a_file_elsewhere_is_named_without_its_folder(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit/pdk")
    assert cli.shown("/tmp/blk2/final/6_final.v", "/nokit/project") == "6_final.v (outside the project)"


def test_a_relative_path_out_of_the_project_fails():
    with pytest.raises(ReportError, match="leaves the project"):
        name = cli.shown("../elsewhere/x.lib", "/nokit/project")
        pytest.fail(f"../elsewhere/x.lib was named {name!r}")
