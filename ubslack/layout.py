import argparse
import os
import platform
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import access, finish, lef
from .cellview import SUPPLIES, CellError, recipe
from .template import TECH
from .netlist import NetlistError, lclayout_netlist, read_subckt

ROOT = Path(__file__).resolve().parent.parent


class LayoutError(Exception):
    pass


def limit_memory(gigabytes):
    def apply():
        size = int(gigabytes * 2**30)
        resource.setrlimit(resource.RLIMIT_AS, (size, size))
    return apply


def run_lclayout(cell, settings, work):
    netlist = work / f'{cell}.sp'
    netlist.write_text(lclayout_netlist(ROOT / 'cells' / f'{cell}.spice', cell))

    # lclayout rewrites its placement file, so it gets a copy of the committed one
    committed = ROOT / 'cells' / f'{cell}.place.json'
    placement = work / f'{cell}.place.json'
    if committed.exists():
        shutil.copyfile(committed, placement)

    command = ['setarch', platform.machine(), '--addr-no-randomize', sys.executable, '-m', 'ubslack.lclayout_run',
               '--cell', cell, '--netlist', str(netlist), '--tech', str(TECH),
               '--output-dir', str(work), '--placement-file', str(placement),
               '--placer', settings['placer'], '--signal-router', settings['signal_router'],
               '--place-max-candidates', str(settings['place_max_candidates']),
               '--route-max-iter', str(settings['route_max_iter']),
               '--log', str(work / 'lclayout.log'),
               # lclayout's own comparison names its devices NMOS and PMOS, so it never
               # matches the kit's model names; signoff's lvs judges the layout instead
               '--ignore-lvs']
    # lclayout walks sets of routing nodes whose hashes depend on string hashing and,
    # through None, on where the interpreter is loaded; fixing both makes the same
    # source give the same layout on every run
    environment = dict(os.environ, PYTHONHASHSEED=str(settings['hash_seed']), PYTHONPATH=str(ROOT))
    result = subprocess.run(command, cwd=work, env=environment, preexec_fn=limit_memory(settings['memory_gb']),
                            capture_output=True, text=True)
    if result.returncode != 0:
        tail = (work / 'lclayout.log').read_text().splitlines()[-5:] if (work / 'lclayout.log').exists() else []
        raise LayoutError(f'lclayout failed on {cell} (exit {result.returncode}):\n' +
                          '\n'.join(tail) + result.stderr[-2000:])
    if not committed.exists():
        raise LayoutError(f'{cell} has no committed placement; lclayout saved one to {placement}')
    return work / f'{cell}.gds'


def build(cell, build_dir):
    start = time.monotonic()
    settings = recipe(cell)['lclayout']
    work = build_dir / 'lclayout' / cell
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    generated = run_lclayout(cell, settings, work)

    ports, _ = read_subckt(ROOT / 'cells' / f'{cell}.spice', cell)
    signals = [p for p in ports if p not in SUPPLIES]
    outputs = recipe(cell)['ports']['outputs']

    gds_dir = build_dir / 'gds'
    gds_dir.mkdir(parents=True, exist_ok=True)
    final = gds_dir / f'{cell}.gds'
    shape = finish.finish(generated, cell, signals, final)

    lef_dir = build_dir / 'lef'
    lef_dir.mkdir(parents=True, exist_ok=True)
    abstract = lef_dir / f'{cell}.lef'
    abstract.write_text(lef.cell_lef(final, cell, ports, outputs))

    # pin access, on the drawn cell and on what the router reads
    access.check(access.read_gds(final, cell, ports))
    found = access.check(access.read_lef(abstract, cell))
    return cell, shape['width'], time.monotonic() - start, access.summary(found)


def main():
    parser = argparse.ArgumentParser(prog='python -m ubslack.layout')
    parser.add_argument('cells', nargs='*')
    parser.add_argument('--build', default=str(ROOT / 'build'))
    parser.add_argument('--jobs', type=int, default=os.cpu_count())
    args = parser.parse_args()

    cells = args.cells or sorted(p.stem for p in (ROOT / 'cells').glob('*.toml'))
    build_dir = Path(args.build)
    (build_dir / 'lef').mkdir(parents=True, exist_ok=True)
    (build_dir / 'lef' / 'ubslack_site.lef').write_text(lef.SITE_LEF)

    failed = []
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(cells)))) as pool:
        futures = {name: pool.submit(build, name, build_dir) for name in cells}
        for name, future in futures.items():
            try:
                cell, width, seconds, points = future.result()
                print(f'{cell}: {width / 1000:.2f} um wide, {seconds:.0f} s, access points in R0/MX {points}')
            except (LayoutError, CellError, NetlistError, finish.FinishError, lef.LefError, access.AccessError) as error:
                print(f'{name}: {error}')
                failed.append(name)
    if failed:
        sys.exit(f'layout failed for {", ".join(failed)}')


if __name__ == '__main__':
    main()
