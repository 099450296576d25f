# bagel command line

import stat

import pytest

from bagel import cli


@pytest.fixture
def fake_geo(tmp_path, monkeypatch):
    log = tmp_path / "geo.args"
    geo = tmp_path / "bagel-geo"
    geo.write_text(f'#!/bin/sh\nprintf "%s\\n" "$@" > "{log}"\nexit 3\n')
    geo.chmod(geo.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("BAGEL_GEO", str(geo))
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    return log


def make_stick(root, name):
    stick = root / "cells" / name / f"{name}.stick"
    stick.parent.mkdir(parents=True)
    stick.write_text("")
    return stick


def test_cell_passes_arguments_and_exit_code(tmp_path, fake_geo):
    stick = make_stick(tmp_path, "bagel_fa14_1")
    gds = tmp_path / "out" / "gds" / "bagel_fa14_1.gds"
    shapes = tmp_path / "out" / "shapes" / "bagel_fa14_1.tsv"
    lef = tmp_path / "build" / "views" / "lef" / "bagel_fa14_1.lef"

    code = cli.main(["cell", "fa14", "--drive", "1", "--out", str(gds), "--shapes", str(shapes)])

    assert code == 3
    assert fake_geo.read_text().split("\n")[:-1] == [
        "cell", str(stick), "--out", str(gds), "--lef", str(lef), "--root", str(tmp_path), "--shapes", str(shapes)
    ]
    assert gds.parent.is_dir() and lef.parent.is_dir() and shapes.parent.is_dir()


def test_prim_passes_arguments_and_exit_code(tmp_path, fake_geo):
    assert cli.main(["prim", "tgate", "--wn", "0.5", "--l", "0.13"]) == 3
    assert fake_geo.read_text().split("\n")[:-1] == ["prim", "tgate", "--wn", "0.5", "--l", "0.13", "--root", str(tmp_path)]


def test_killed_geo_reports_signal(tmp_path, monkeypatch):
    geo = tmp_path / "bagel-geo"
    geo.write_text("#!/bin/sh\nkill -KILL $$\n")
    geo.chmod(geo.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("BAGEL_GEO", str(geo))
    assert cli.main(["prim", "nmos"]) == 128 + 9


def test_missing_stick_fails(tmp_path, fake_geo, capsys):
    assert cli.main(["cell", "nosuch", "--drive", "1", "--out", str(tmp_path / "x.gds")]) == 2
    assert "stick file not found" in capsys.readouterr().err
    assert not fake_geo.exists()


def test_missing_geo_fails(tmp_path, monkeypatch, capsys):
    make_stick(tmp_path, "bagel_fa14_1")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setenv("BAGEL_GEO", str(tmp_path / "none" / "bagel-geo"))
    assert cli.main(["cell", "fa14", "--drive", "1", "--out", str(tmp_path / "x.gds")]) == 2
    assert "bagel-geo not found" in capsys.readouterr().err
    assert cli.main(["prim", "nmos"]) == 2


def test_default_geo_path(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("BAGEL_GEO", raising=False)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["prim", "nmos"]) == 2
    assert str(tmp_path / "build" / "core" / "bagel-geo") in capsys.readouterr().err


def test_geo_not_executable_fails(tmp_path, monkeypatch, capsys):
    geo = tmp_path / "bagel-geo"
    geo.write_text("#!/bin/sh\n")
    monkeypatch.setenv("BAGEL_GEO", str(geo))
    assert cli.main(["prim", "nmos"]) == 2
    assert "not executable" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [
    ["cell", "fa14", "--drive", "0", "--out", "x.gds"],
    ["cell", "fa14", "--drive", "one", "--out", "x.gds"],
    ["cell", "../fa14", "--drive", "1", "--out", "x.gds"],
    ["cell", "fa14", "--drive", "1"],
])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit) as exit_info:
        cli.main(argv)
    assert exit_info.value.code == 2
