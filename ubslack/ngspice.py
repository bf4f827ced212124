import os
import re
import shutil
import subprocess
from pathlib import Path

MODEL_LIBRARY = Path('sky130A') / 'libs.tech' / 'combined' / 'sky130.lib.spice'

# lines that mean a run cannot be trusted, whatever ngspice's exit code says
TROUBLE = re.compile(r'^\s*(error|fatal)\b|\bfailed!?\s*$|could not find|unknown subckt|singular matrix'
                     r'|timestep too small|no such vector', re.IGNORECASE)


class SimulationError(Exception):
    pass


def model_library():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise SimulationError('PDK_ROOT is not set, so the kit\'s models cannot be found')
    path = Path(root) / MODEL_LIBRARY
    if not path.is_file():
        raise SimulationError(f'{path} is missing')
    return path


def header(corner, netlists):
    lines = [f'.lib "{model_library()}" {corner["process"]}']
    lines += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    lines.append(f'.temp {corner["temp"]}')
    return lines


def run(deck, folder):
    if shutil.which('ngspice') is None:
        raise SimulationError('ngspice is not on PATH')
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / 'deck.sp').write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS='1')
    result = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / 'ngspice.log').write_text(log)

    if result.returncode != 0:
        raise SimulationError(f'{folder}: ngspice exited with {result.returncode}\n' + tail(log))
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SimulationError(f'{folder}: ngspice reported trouble\n' + '\n'.join(trouble[:10]))
    return log


def tail(log, count=10):
    return '\n'.join(log.splitlines()[-count:])


def records(log, tag):
    found = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            found.append([float(word) for word in words[1:]])
        except ValueError:
            raise SimulationError(f'garbled {tag} line in ngspice output: {line.strip()}') from None
    return found
