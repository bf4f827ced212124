import re
from pathlib import Path

FIGURE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$')
NUMBER = re.compile(r'[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?')

# ngspice's own meas reports give targ=, at= or from= after the value, and are not figures
MEAS_REPORT = re.compile(r'^\S+\s+[a-z]+=')


class BenchLogError(Exception):
    pass


def figures(text, names=None, source='bench output'):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or MEAS_REPORT.match(match[2]):
            continue
        name, written = match.groups()
        if not NUMBER.fullmatch(written):
            raise BenchLogError(f'{source}, line {number}: {name} is not a number: {line.strip()}')
        value = float(written)
        if found.get(name, value) != value:
            raise BenchLogError(f'{source}, line {number}: {name} is printed again with another value')
        found[name] = value

    if names is None:
        if not found:
            raise BenchLogError(f'{source} prints no figure')
        return found
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchLogError(f'{source} does not print {", ".join(missing)}')
    return {name: found[name] for name in names}


def read(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise BenchLogError(f'{path} is missing')
    return figures(path.read_text(errors='replace'), names, str(path))


def log_path(run, bench, corner):
    return Path(run) / 'spec' / bench / corner / 'run.log'


def corner_series(run, bench, corners, reader):
    series = {}
    for corner in corners:
        log = log_path(run, bench, corner)
        if not log.is_file():
            raise BenchLogError(f'{log} is missing; run signoff with the spec check first')
        series[corner] = reader(log)
    return series
