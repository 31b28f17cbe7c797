import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
import bench  # noqa: E402

CASES = Path(__file__).resolve().parent / 'cases'


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / 'bin'
    folder.mkdir()
    shutil.copy(CASES / 'fake_ngspice', folder / 'ngspice')
    monkeypatch.setenv('PATH', f'{folder}{os.pathsep}{os.environ["PATH"]}')
    return tmp_path


def test_stopped_run_is_rerun_at_trtol_1(fake_ngspice, capsys):
    output = bench.run_deck(fake_ngspice, 'bursts', 'title\n.control\nset xtrtol=7\nrun\n.endc\n')
    assert 'Transient analysis time' in output
    assert 'set xtrtol' not in (fake_ngspice / 'bursts_trtol_1.sp').read_text()
    assert 'bursts_rerun_at_trtol_1 = 1' in capsys.readouterr().out


def test_stopped_run_without_default_trtol_fails(tmp_path, fake_ngspice):
    deck = 'title\n.control\nrun\n.endc\n'
    (tmp_path / 'bin' / 'ngspice').write_text("#!/bin/sh\necho 'Timestep too small'\nexit 1\n")
    with pytest.raises(SystemExit, match='Timestep too small'):
        bench.run_deck(fake_ngspice, 'bursts', deck)
