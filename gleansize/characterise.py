import functools
import gzip
import hashlib
import os
import subprocess
import sys
import tomllib
import zlib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd

DEVICES = {"nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1}
LENGTHS = [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
# the layout draws fingers of at most 5 um and the extractor lists each finger as a device of its own; the kit
# bins its models on that width, so a single 10 um device would run about 20 % weaker than the drawn PMOS
FINGER = 5.0
FINGERS = 2
WIDTH = FINGER * FINGERS
VGS_STOP = 1.5
VGS_STEP = 0.01
# the floating current source and the mirror-side upper cascode run with a few tens of mV across them
VDS = [0.005, 0.01, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 1.0, 1.4]
VSB = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]
QUANTITIES = ["id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "capbd", "capbs", "vth", "vdsat"]
# the last of them belong to a device, not to its width, and are taken from its first finger
PER_DEVICE = 2
# per micrometre of width, as magnitudes, so that one table serves both device types; the junction coefficients
# are per um2 of diffusion and per um of sidewall, and repeat over L and VGS
JUNCTION = ["junction_area_drain", "junction_area_source", "junction_perimeter_drain", "junction_perimeter_source"]
COLUMNS = ["l", "vds", "vsb", "vgs", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb", "vth", "vdsat"] + JUNCTION
# junction probes beside the L = 1 um fingers, one with diffusion area only and one with sidewall only; BSIM4
# counts the gate edge in pd, so the sidewall probe's pd is the finger width plus its 10 um of sidewall
JUNCTION_LENGTH = 1.0
JUNCTION_AREA = 10.0
JUNCTION_SIDEWALL = 10.0
PROBES = ["xarea", "xperimeter"]
PROBED = ["capbd", "capbs"]
CORNERS_FROM = Path("signoff/opamp.limits.toml")
TEMPLATE = Path(__file__).parent / "templates" / "characterise.spice.j2"


class CharacteriseError(Exception):
    pass


class TableError(Exception):
    pass


def read_corners(path=CORNERS_FROM):
    """Every [[corner]] of the specification."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read the corners ({error})") from None
    if not limits.get("corner"):
        raise CharacteriseError(f"{path}: no [[corner]]")
    return limits["corner"]


def corners(path=CORNERS_FROM):
    """Process and temperature of each corner; VDD and passives do not move a device table."""
    return {c["name"]: (c["process"], c["temp"]) for c in read_corners(path)}


def vgs_points():
    return np.round(np.arange(0, round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP, 6)


def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root, kit, "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise CharacteriseError(f"model library {path} is missing")
    return path


def vectors(device):
    fingers = [f"@m.x{i}f{f}.msky130_fd_pr__{device}[{quantity}]"
               for i in range(1, len(LENGTHS) + 1) for f in range(FINGERS) for quantity in QUANTITIES]
    probes = [f"@m.{probe}.msky130_fd_pr__{device}[{quantity}]" for probe in PROBES for quantity in PROBED]
    return fingers + probes


def vector_length(index):
    """The L of the device behind one vector of vectors()."""
    span = FINGERS * len(QUANTITIES)
    return LENGTHS[index // span] if index < len(LENGTHS) * span else JUNCTION_LENGTH


def deck(device, corner, process, temperature):
    sign = DEVICES[device]
    sweeps = [{"vd": sign * vds, "vb": -sign * vsb, "vds": vds, "vsb": vsb, "file": f"sweep_{i}_{j}.txt"}
              for i, vsb in enumerate(VSB) for j, vds in enumerate(VDS)]
    template = jinja2.Template(TEMPLATE.read_text(), undefined=jinja2.StrictUndefined, trim_blocks=True,
                               lstrip_blocks=True)
    text = template.render(device=device, corner=corner, process=process, temperature=temperature,
                           library=library(), finger=FINGER, fingers=FINGERS, lengths=LENGTHS,
                           vectors=vectors(device), junction_length=JUNCTION_LENGTH, area=JUNCTION_AREA,
                           perimeter=FINGER + JUNCTION_SIDEWALL,
                           sweeps=sweeps, sign=sign, vgs_stop=VGS_STOP, vgs_step=VGS_STEP)
    return text, sweeps


def read_sweep(path, device, where):
    """One wrdata file: the VGS scale, then each quantity of each finger of each L."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CharacteriseError(f"{where}: ngspice wrote no {path.name}") from None
    names = [name.lower() for name in (lines[0].split()[1:] if lines else [])]
    expected = vectors(device)
    for k, vector in enumerate(expected):
        if vector.lower() not in names:
            length = vector_length(k)
            raise CharacteriseError(f"{where} L {length}: {path.name} lacks {vector}")
    if names != [vector.lower() for vector in expected]:
        raise CharacteriseError(f"{where}: {path.name} holds {len(names)} vectors, not the {len(expected)} asked for")
    try:
        values = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise CharacteriseError(f"{where}: {path.name} has a line that is not numbers") from None
    if values.shape != (len(vgs_points()), 1 + len(expected)):
        raise CharacteriseError(f"{where}: {path.name} holds {values.shape[0]} VGS points, not {len(vgs_points())}")
    return values


def run(device, corner, process, temperature, folder):
    """One ngspice run; returns the table of one device type at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, sweeps = deck(device, corner, process, temperature)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    where = f"{corner} {device}"
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise CharacteriseError(f"{where}: ngspice failed: {(errors or ['exit status %d' % done.returncode])[0]}")
    return tabulate(folder, sweeps, device, where)


def tabulate(folder, sweeps, device, where):
    """The table rows of a run's sweep files."""
    span = FINGERS * len(QUANTITIES)
    capacitances = [QUANTITIES.index(quantity) for quantity in PROBED]
    rows = []
    for sweep in sweeps:
        values = np.abs(read_sweep(folder / sweep["file"], device, where)[:, 1:])
        points = len(values)
        fingers = values[:, :len(LENGTHS) * span].reshape(points, len(LENGTHS), FINGERS, len(QUANTITIES))
        probes = values[:, len(LENGTHS) * span:].reshape(points, len(PROBES), len(capacitances))
        for k, length in enumerate(LENGTHS):
            if not np.all(np.isfinite(fingers[:, k])):
                raise CharacteriseError(f"{where} L {length}: {sweep['file']} holds a value that is not finite")

        # one figure of each coefficient for each sweep, the median over VGS, because at VSB = 0 the cold corners'
        # capbs of the plain fingers drops by about a third at the lowest VGS points
        plain = fingers[:, LENGTHS.index(JUNCTION_LENGTH), 0][:, capacitances]
        area = np.median(probes[:, 0] - plain, axis=0) / JUNCTION_AREA
        sidewall = np.median(probes[:, 1] - plain, axis=0) / JUNCTION_SIDEWALL
        junction = [area[0], area[1], sidewall[0], sidewall[1]]
        if not np.all(np.isfinite(junction)):
            raise CharacteriseError(f"{where} L {JUNCTION_LENGTH}: {sweep['file']} holds a junction value that is "
                                    "not finite")

        for k, length in enumerate(LENGTHS):
            per_width = fingers[:, k, :, :-PER_DEVICE].sum(axis=1) / WIDTH
            frame = pd.DataFrame(np.column_stack([per_width, fingers[:, k, 0, -PER_DEVICE:]]),
                                 columns=COLUMNS[4:-len(JUNCTION)])
            for name, value in zip(JUNCTION, junction):
                frame[name] = value
            frame.insert(0, "vgs", vgs_points())
            frame.insert(0, "vsb", sweep["vsb"])
            frame.insert(0, "vds", sweep["vds"])
            frame.insert(0, "l", length)
            rows.append(frame)
    return pd.concat(rows, ignore_index=True)


def read(path):
    """A table file, refused unless it holds a whole grid of finite numbers."""
    path = Path(path)
    try:
        frame = pd.read_csv(path, compression="gzip", low_memory=False)
    except FileNotFoundError:
        raise TableError(f"{path} is missing: run gleansize characterise first") from None
    except (OSError, EOFError, zlib.error, gzip.BadGzipFile, pd.errors.ParserError, UnicodeDecodeError,
            pd.errors.EmptyDataError) as error:
        raise TableError(f"{path}: not a table ({error})") from None
    if list(frame.columns) != COLUMNS:
        raise TableError(f"{path}: columns {list(frame.columns)}, not {COLUMNS}")
    numeric = all(pd.api.types.is_numeric_dtype(frame[name]) for name in COLUMNS)
    if not numeric or not np.all(np.isfinite(frame.to_numpy(dtype=float))):
        raise TableError(f"{path}: holds a value that is not a finite number")
    grid = [np.unique(frame[name]) for name in COLUMNS[:4]]
    if len(frame) != np.prod([len(axis) for axis in grid]):
        raise TableError(f"{path}: the grid has a gap ({len(frame)} rows for "
                         f"{' x '.join(str(len(axis)) for axis in grid)} points)")
    spread = frame.groupby(["vds", "vsb"])[JUNCTION].nunique()
    if np.any(spread.to_numpy() != 1):
        raise TableError(f"{path}: a junction coefficient differs between the L and VGS points of one VDS and VSB")
    return frame, grid


def read_table(path):
    """The grid axes and every quantity of a table of record as [L, VDS, VSB, VGS] arrays."""
    frame, grid = read(path)
    frame = frame.sort_values(COLUMNS[:4])
    shape = tuple(len(axis) for axis in grid)
    return grid, {name: frame[name].to_numpy().reshape(shape) for name in COLUMNS[4:]}


def table_path(corner, device, root="."):
    return Path(root, "build", "tables", corner, f"{device}.csv.gz")


def binary_path(corner, device, root="."):
    return Path(root, "build", "tables", corner, f"{device}.npz")


AXES = ["l", "vds", "vsb", "vgs"]
DIGESTS = {"table": "table of record", "library": "kit's model library", "deck": "characterisation deck"}
BINARY_FIELDS = AXES + COLUMNS[4:] + [f"digest_{name}" for name in DIGESTS]


def grid_axes():
    return [np.array(LENGTHS, dtype=float), np.array(VDS, dtype=float), np.array(VSB, dtype=float), vgs_points()]


def _sha256(data):
    return hashlib.sha256(data).hexdigest()


@functools.lru_cache(maxsize=None)
def library_digest(process):
    """A digest of the model library and of every file that its section for the process includes."""
    path = library()
    lines = path.read_text().splitlines()
    digest = hashlib.sha256(path.read_bytes())
    inside = False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            inside = words[1] == process
        elif words and words[0].lower() == ".endl":
            inside = False
        elif inside and len(words) >= 2 and words[0].lower() == ".include":
            included = path.parent / words[1].strip("'\"")
            try:
                digest.update(included.read_bytes())
            except OSError:
                raise CharacteriseError(f"{path}: the section {process} includes {included}, which is missing") \
                    from None
    return digest.hexdigest()


def digests(device, corner, root=".", csv=None):
    """Digests of a table's CSV file, of the deck that the present code writes for it and of the model library."""
    found = corners(Path(root, CORNERS_FROM))
    if corner not in found:
        raise CharacteriseError(f"the specification has no corner {corner}")
    process, temperature = found[corner]
    csv = csv or table_path(corner, device, root)
    return {"table": _sha256(Path(csv).read_bytes()), "library": library_digest(process),
            "deck": _sha256(deck(device, corner, process, temperature)[0].encode())}


def write_binary(device, corner, root="."):
    """The binary copy of a table of record, with the digests and axes that the sizing checks."""
    grid, values = read_table(table_path(corner, device, root))
    for name, axis, expected in zip(AXES, grid, grid_axes()):
        if axis.shape != expected.shape or not np.allclose(axis, expected, rtol=0, atol=1e-9):
            raise CharacteriseError(f"{corner} {device}: the table's {name} axis is not the characterisation's grid")
    arrays = dict(zip(AXES, grid_axes()))
    arrays.update(values)
    arrays.update({f"digest_{name}": np.array(value) for name, value in digests(device, corner, root).items()})
    path = binary_path(corner, device, root)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, **arrays)
    partial.replace(path)
    return path


def _job(device, corner, process, temperature, root):
    # a run that fails leaves neither copy of its table
    for path in (table_path(corner, device, root), binary_path(corner, device, root)):
        path.unlink(missing_ok=True)
    table = run(device, corner, process, temperature, Path(root, "build", "tables", "runs", f"{corner}_{device}"))
    path = table_path(corner, device, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    with gzip.open(path, "wt", compresslevel=6) as stream:
        table.to_csv(stream, index=False, float_format="%.6e")
    write_binary(device, corner, root)
    return path


def workers():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def characterise(root=".", jobs=None, corners_from=CORNERS_FROM, progress=sys.stdout):
    found = corners(Path(root, corners_from))
    tasks = [(device, corner, process, temperature) for corner, (process, temperature) in found.items()
             for device in DEVICES]
    written = []
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = {pool.submit(_job, *task, root): task for task in tasks}
        for future in as_completed(futures):
            device, corner = futures[future][:2]
            try:
                written.append(future.result())
            except CharacteriseError:
                for other in futures:
                    other.cancel()
                raise
            print(f"[{len(written)}/{len(tasks)}] {corner} {device}", file=progress, flush=True)
    index = Path(root, "build", "tables", "complete")
    index.write_text("".join(f"{path.relative_to(root)}\n" for path in sorted(written)))
    return written
