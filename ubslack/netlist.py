from pathlib import Path

KIT_PREFIX = 'sky130_fd_pr__'

# lclayout reads a device as n-type only where its model name starts with n
LCLAYOUT_MODELS = {
    'sky130_fd_pr__nfet_01v8': 'nfet_01v8',
    'sky130_fd_pr__special_nfet_01v8': 'nfet_01v8',
    'sky130_fd_pr__pfet_01v8_hvt': 'pfet_01v8_hvt',
}

BULK_TO_RAIL = {'VNB': 'VGND', 'VPB': 'VPWR'}


class NetlistError(Exception):
    pass


def spice_lines(path):
    # the netlist's lines without comments, with continuation lines joined
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f'{path} is missing')
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f'{path} is not a text netlist') from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(path, cell):
    lines = spice_lines(path)
    ports = None
    devices = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == '.subckt' and words[1] == cell:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if head == '.ends':
            return ports, devices
        if head[0] not in 'xm':
            raise NetlistError(f'{path}: unexpected line in {cell}: {line}')
        devices.append(parse_device(path, words))
    raise NetlistError(f'{path}: no complete subcircuit {cell}')


def parse_device(path, words):
    params = {}
    nodes = []
    for word in words[1:]:
        if '=' in word:
            key, value = word.split('=', 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    if len(nodes) != 5:
        raise NetlistError(f'{path}: device {words[0]} needs four nodes and a model')
    if 'w' not in params or 'l' not in params:
        raise NetlistError(f'{path}: device {words[0]} has no w or l')
    name = words[0][1:] if words[0][0] in 'xX' else words[0]
    drain, gate, source, bulk, model = nodes
    return {'name': name, 'drain': drain, 'gate': gate, 'source': source,
            'bulk': bulk, 'model': model, 'w': float(params['w']), 'l': float(params['l'])}


def lclayout_netlist(path, cell):
    ports, devices = read_subckt(path, cell)
    kept = [p for p in ports if p not in BULK_TO_RAIL]
    out = [f'.subckt {cell} ' + ' '.join(kept)]
    for device in devices:
        model = LCLAYOUT_MODELS.get(device['model'])
        if model is None:
            raise NetlistError(f'{path}: model {device["model"]} has no lclayout device')
        bulk = BULK_TO_RAIL.get(device['bulk'], device['bulk'])
        out.append(f'{device["name"]} {device["drain"]} {device["gate"]} {device["source"]} {bulk} '
                   f'{model} w={device["w"]}u l={device["l"]}u')
    out.append('.ends')
    return '\n'.join(out) + '\n'
