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

from . import access, drawer, finish, lef, stitch
from .cellview import SUPPLIES, CellError, recipe
from .template import TECH
from .netlist import NetlistError, lclayout_netlist, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / 'cells'
HALVES = ('lower', 'upper')

# rounds of drawing both halves, after which their crossings must have met
ALIGN_ROUNDS = 4


class LayoutError(Exception):
    pass


def limit_memory(gigabytes):
    def apply():
        size = int(gigabytes * 2**30)
        resource.setrlimit(resource.RLIMIT_AS, (size, size))
    return apply


def run_lclayout(cell, settings, work, cells=CELLS):
    netlist = work / f'{cell}.sp'
    netlist.write_text(lclayout_netlist(cells / f'{cell}.spice', cell))

    # lclayout rewrites its placement file, so it gets a copy of the committed one
    committed = cells / f'{cell}.place.json'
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


def run_drawer(cell, source, work, cells=CELLS):
    generated = work / f'{cell}.gds'
    drawer.draw(cell, source, cells / f'{cell}.spice').write(generated)
    return generated


def half_sources(cell, cells=CELLS):
    return {half: cells / f'{cell}.{half}.layout' for half in HALVES}


def draw_halves(cell, cells=CELLS, rounds=ALIGN_ROUNDS):
    schematic = cells / f'{cell}.spice'
    sources = {half: (path.name, drawer.load(path)) for half, path in half_sources(cell, cells).items()}

    def draw_lower(align):
        origin, source = sources['lower']
        return drawer.Drawer(cell, source, schematic, origin=origin, partial=True, align=align).run()

    def draw_upper(lower):
        origin, source = sources['upper']
        return drawer.Drawer(cell, source, schematic, origin=origin, devices=lower.unused,
                             align=lower.crossings).run()

    # the lower half draws what it names and the upper half must draw the rest, and each
    # half's crossings are held no further left than the other's until both stand at one x
    align = {}
    for _ in range(rounds):
        lower = draw_lower(align)
        upper = draw_upper(lower)
        one_sided = sorted(set(lower.crossings) ^ set(upper.crossings))
        if one_sided:
            sides = [f'{net} in the {"lower" if net in lower.crossings else "upper"} half only' for net in one_sided]
            raise LayoutError(f'{cell}: crossings of {", ".join(sides)}')
        if lower.crossings == upper.crossings:
            return lower, upper
        align = upper.crossings
    apart = [f'{net} at {lower.crossings[net] / 1000:.2f} and {upper.crossings[net] / 1000:.2f} um'
             for net in sorted(lower.crossings) if lower.crossings[net] != upper.crossings[net]]
    raise LayoutError(f'{cell}: the crossings of {", ".join(apart)} still stand apart after drawing both halves {rounds} times')


def build_double(cell, cells, signals, work, final):
    finished = {}
    drawings = dict(zip(HALVES, draw_halves(cell, cells)))
    for half, drawing in drawings.items():
        drawn = work / f'{cell}.{half}.gds'
        drawing.write(drawn)

        # the labels of internal crossing nets are carried through without a pin, since the
        # stitcher finds a crossing's net in each half by its label
        labelled = {text for text, _, _ in drawing.label_points}
        finished[half] = work / f'{cell}.{half}.finished.gds'
        finish.finish(drawn, cell, [p for p in signals if p in labelled], finished[half], placed=True,
                      carried=[net for net in drawing.crossings if net not in signals])

    crossings = sorted(drawings['lower'].crossings.items(), key=lambda crossing: crossing[1])
    return stitch.stitch(cell, (finished['lower'], cell), (finished['upper'], cell), final,
                         crossings=crossings, ports=signals)


def build(cell, build_dir, cells=CELLS):
    start = time.monotonic()
    settings = recipe(cell, cells=cells)
    ports, _ = read_subckt(cells / f'{cell}.spice', cell)
    signals = [p for p in ports if p not in SUPPLIES]
    outputs = settings['ports']['outputs']

    # a cell with two half sources is drawn in halves and stitched, a cell with one layout
    # source is drawn whole, and any other is generated by lclayout
    source = cells / f'{cell}.layout'
    double = any(path.exists() for path in half_sources(cell, cells).values())
    if double and source.exists():
        raise LayoutError(f'{cell} has both {source.name} and the sources of two halves')
    drawn = double or source.exists()
    work = build_dir / ('drawn' if drawn else 'lclayout') / cell
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    gds_dir = build_dir / 'gds'
    gds_dir.mkdir(parents=True, exist_ok=True)
    final = gds_dir / f'{cell}.gds'
    if double:
        shape = build_double(cell, cells, signals, work, final)
    elif drawn:
        shape = finish.finish(run_drawer(cell, source, work, cells), cell, signals, final, placed=True)
    else:
        shape = finish.finish(run_lclayout(cell, settings['lclayout'], work, cells), cell, signals, final)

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

    cells = args.cells or sorted(p.stem for p in CELLS.glob('*.toml'))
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
            except (LayoutError, CellError, NetlistError, drawer.DrawError, finish.FinishError, stitch.StitchError,
                    lef.LefError, access.AccessError) as error:
                print(f'{name}: {error}')
                failed.append(name)
    if failed:
        sys.exit(f'layout failed for {", ".join(failed)}')


if __name__ == '__main__':
    main()
