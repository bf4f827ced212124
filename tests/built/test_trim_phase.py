import subprocess
from pathlib import Path

import pytest

from ubslack import benchlog

ROOT = Path(__file__).resolve().parents[2]
CONFIG = 'signoff/ubslack.toml'
CORNER = 'tt_025C_1v80'
CODE = 8
HALF_PERIOD_PS = 10_000

# a delay off by a factor of 2 moves a phase by about 2 ns and a swapped sense of LOW gives about T/2 + d, so 200 ps tells them apart
TOLERANCE_PS = 200


def simulate(bench, folder):
    command = ['signoff', 'sim', CONFIG, bench, '--corner', CORNER, '--out', str(folder / bench)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f'{" ".join(command)} exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}'
    return benchlog.log_path(folder / bench, bench, CORNER)


@pytest.fixture(scope='module')
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp('trim_phase')
    delay = benchlog.read(simulate('ladder', folder), [f'delay{CODE}_ps'])[f'delay{CODE}_ps']
    phases = benchlog.read(simulate('trim', folder), [f'high{CODE}_ps', f'low{CODE}_ps'])
    return delay, phases


@pytest.mark.parametrize('phase', ['high', 'low'])
def test_the_phase_is_half_the_period_less_the_ladder_delay(measured, phase):
    delay, phases = measured
    expected = HALF_PERIOD_PS - delay
    found = phases[f'{phase}{CODE}_ps']
    assert abs(found - expected) <= TOLERANCE_PS, f'{phase} phase {found:.1f} ps, T/2 - d {expected:.1f} ps'


def test_the_wrong_answers_lie_outside_the_tolerance(measured):
    delay, _ = measured
    expected = HALF_PERIOD_PS - delay
    for wrong in (HALF_PERIOD_PS - 2 * delay, HALF_PERIOD_PS - delay / 2, HALF_PERIOD_PS + delay):
        assert abs(wrong - expected) > TOLERANCE_PS
