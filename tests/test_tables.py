import gzip
import re
import shutil
import subprocess

import numpy as np
import pytest

from gleansize import characterise, lookup

DEVICES = {"nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1}
CASES = characterise.Path(__file__).parent / "cases"
ROOT = CASES.parent.parent


@pytest.fixture(scope="module")
def tables():
    """The project's own tables, which the build uses too, so that CI characterises once."""
    done = subprocess.run(["make", "build/tables/complete"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT


@pytest.fixture
def copied(tables, tmp_path):
    """The tt tables of record, their binary copies and the specification's corners in a folder of their own."""
    for device in DEVICES:
        for path in (characterise.table_path("tt", device, tables), characterise.binary_path("tt", device, tables)):
            target = tmp_path / path.relative_to(tables)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(path, target)
    target = tmp_path / characterise.CORNERS_FROM
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(tables / characterise.CORNERS_FROM, target)
    return tmp_path


def operating_point(folder, device, fingers, length, vgs, vds, vsb, quantities=("id", "gm", "gds"), geometry=""):
    """A device of 5 um fingers, as the layout draws it, straight from ngspice."""
    sign = DEVICES[device]
    lines = [f"* {device} operating point", f".lib {characterise.library()} tt", ".temp 27"]
    lines += [f"x{f} d g 0 b sky130_fd_pr__{device} w=5 l={length} {geometry}" for f in range(fingers)]
    lines += [f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", f"vb b 0 {-sign * vsb}", ".control",
              "set num_threads=1", "op"]
    lines += [f"print @m.x{f}.msky130_fd_pr__{device}[{q}]" for f in range(fingers) for q in quantities]
    lines += [".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    total = {}
    for quantity in quantities:
        found = re.findall(rf"\[{quantity}\] = (\S+)", done.stdout)
        assert len(found) == fingers, done.stdout + done.stderr
        total[quantity] = sum(abs(float(value)) for value in found)
    return total


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("vds", [0.4, 0.3])
def test_a_look_up_matches_a_direct_operating_point(tables, tmp_path, device, vds):
    table = lookup.load(device, "tt", tables)
    facts = lookup.at_gm_id(table, 1.0, vds, 0.2, 15.0)
    direct = operating_point(tmp_path, device, 3, 1.0, facts["vgs"], vds, 0.2)
    assert direct["id"] / 15.0 == pytest.approx(facts["density"], rel=0.02)
    assert direct["gm"] / direct["id"] == pytest.approx(15.0, rel=0.02)
    if vds == 0.4:
        assert direct["gm"] / direct["gds"] == pytest.approx(facts["gm_gds"], rel=0.02)


@pytest.mark.parametrize("device", DEVICES)
def test_gm_gds_between_vds_points(tables, tmp_path, device):
    table = lookup.load(device, "tt", tables)
    facts = lookup.at_gm_id(table, 1.0, 0.3, 0.2, 15.0)
    direct = operating_point(tmp_path, device, 3, 1.0, facts["vgs"], 0.3, 0.2)
    assert direct["gm"] / direct["gds"] == pytest.approx(facts["gm_gds"], rel=0.02)


@pytest.mark.parametrize("device", DEVICES)
def test_gds_just_above_a_vds_point(tables, tmp_path, device):
    table = lookup.load(device, "tt", tables)
    facts = lookup.at_gm_id(table, 1.0, 0.21, 0.2, 15.0)
    direct = operating_point(tmp_path, device, characterise.FINGERS, 1.0, facts["vgs"], 0.21, 0.2)
    assert direct["gds"] == pytest.approx(facts["gds"] * characterise.WIDTH, rel=0.02)
    assert direct["gm"] == pytest.approx(facts["gm"] * characterise.WIDTH, rel=0.02)


@pytest.mark.parametrize("device", DEVICES)
def test_junction_coefficients_predict_a_drawn_diffusion(tables, tmp_path, device):
    table = lookup.load(device, "tt", tables)
    vgs, vds, vsb, area, perimeter = 0.5, 0.21, 0.3, 1.45, 10.58
    facts = lookup.at_vgs(table, 1.0, vds, vsb, vgs)
    junction = lookup.junction(table, vds, vsb)
    direct = operating_point(tmp_path, device, 1, 1.0, vgs, vds, vsb, ("capbd", "capbs"),
                             f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    for quantity, side, plain in (("capbd", "drain", facts["cdb"]), ("capbs", "source", facts["csb"])):
        predicted = (plain * characterise.FINGER + area * junction[f"junction_area_{side}"]
                     + (perimeter - characterise.FINGER) * junction[f"junction_perimeter_{side}"])
        assert direct[quantity] == pytest.approx(predicted, rel=0.02), quantity


def test_a_look_up_at_vgs_matches_one_at_density(tables):
    table = lookup.load("pfet_01v8_lvt", "tt", tables)
    facts = lookup.at_density(table, 1.0, 0.15, 0.9, 0.05e-6)
    again = lookup.at_vgs(table, 1.0, 0.15, 0.9, facts["vgs"])
    assert again.keys() == facts.keys()
    for name, value in facts.items():
        assert again[name] == pytest.approx(value, rel=1e-9), name


def test_a_look_up_at_vgs_is_refused_just_outside_the_sweep(tables):
    table = lookup.load("nfet_01v8_lvt", "tt", tables)
    for vgs in (0.001, 1.499):
        assert lookup.at_vgs(table, 1.0, 0.4, 0.0, vgs)["density"] > 0
    for vgs in (-0.001, 1.501):
        with pytest.raises(lookup.RangeError, match="VGS"):
            lookup.at_vgs(table, 1.0, 0.4, 0.0, vgs)


def test_a_junction_look_up_is_refused_outside_the_bias_range(tables):
    table = lookup.load("nfet_01v8_lvt", "tt", tables)
    assert lookup.junction(table, 1.4, 1.2)["junction_area_drain"] > 0
    for vds, vsb, name in ((1.401, 0.0, "VDS"), (0.4, 1.201, "VSB")):
        with pytest.raises(lookup.RangeError, match=name):
            lookup.junction(table, vds, vsb)


def test_density_and_gm_id_look_ups_agree(tables):
    table = lookup.load("nfet_01v8_lvt", "tt", tables)
    facts = lookup.at_density(table, 2.0, 0.75, 0.0, 0.1e-6)
    again = lookup.at_gm_id(table, 2.0, 0.75, 0.0, facts["gm_id"])
    assert again["density"] == pytest.approx(0.1e-6, rel=0.002)


def test_weak_inversion_has_the_higher_gm_id(tables):
    table = lookup.load("pfet_01v8_lvt", "tt", tables)
    weak = lookup.at_density(table, 1.0, 0.4, 0.0, 0.002e-6)
    strong = lookup.at_density(table, 1.0, 0.4, 0.0, 0.2e-6)
    assert weak["gm_id"] > strong["gm_id"]
    assert weak["vgs"] < strong["vgs"]


def test_requests_just_outside_each_range_are_refused(tables):
    table = lookup.load("nfet_01v8_lvt", "tt", tables)
    curve = table.curve(1.0, 0.4, 0.0)
    ratio = curve["gm"] / curve["id"]
    peak, least = ratio.max(), ratio[-1]
    densities = curve["id"] * 1.0
    lookup.at_gm_id(table, 1.0, 0.4, 0.0, peak * 0.999)
    lookup.at_gm_id(table, 1.0, 0.4, 0.0, least * 1.001)
    for value in (peak * 1.001, least * 0.999):
        with pytest.raises(lookup.RangeError, match="gm/ID"):
            lookup.at_gm_id(table, 1.0, 0.4, 0.0, value)
    with pytest.raises(lookup.RangeError, match="density"):
        lookup.at_density(table, 1.0, 0.4, 0.0, densities[-1] * 1.001)
    with pytest.raises(lookup.RangeError, match="L 1.2"):
        lookup.at_gm_id(table, 1.2, 0.4, 0.0, 15.0)
    for vds, vsb, name in ((1.401, 0.0, "VDS"), (0.0049, 0.0, "VDS"), (0.4, 1.201, "VSB"), (0.4, -0.001, "VSB")):
        with pytest.raises(lookup.RangeError, match=name):
            lookup.at_gm_id(table, 1.0, vds, vsb, 15.0)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(lookup.TableError, match="missing"):
        lookup.load("nfet_01v8_lvt", "tt", tmp_path)


def test_a_garbled_table_is_refused():
    with pytest.raises(lookup.TableError, match="not a table"):
        lookup.Table.from_csv(CASES / "table_garbled.csv.gz")


def damaged(tables, tmp_path, change):
    with gzip.open(characterise.table_path("tt", "nfet_01v8_lvt", tables), "rt") as stream:
        lines = stream.read().splitlines()
    path = tmp_path / "damaged.csv.gz"
    with gzip.open(path, "wt", compresslevel=1) as stream:
        stream.write("\n".join(change(lines)) + "\n")
    return path


def without(line, column):
    fields = line.split(",")
    del fields[characterise.COLUMNS.index(column)]
    return ",".join(fields)


def nudged(line, column):
    fields = line.split(",")
    index = characterise.COLUMNS.index(column)
    fields[index] = "%.6e" % (float(fields[index]) * 1.00001)
    return ",".join(fields)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:500] + lines[501:], "gap"),
    (lambda lines: lines[:500] + [re.sub(r"^([^,]*,[^,]*,[^,]*,[^,]*,)[^,]*", r"\1nan", lines[500])] + lines[501:],
     "not a finite number"),
    (lambda lines: lines[:500] + [lines[500].replace(",", ",x", 1)] + lines[501:], "not a finite number"),
    (lambda lines: [lines[0].replace("gds", "go")] + lines[1:], "columns"),
    (lambda lines: [without(line, "csb") for line in lines], "columns"),
    (lambda lines: [without(line, "junction_perimeter_source") for line in lines], "columns"),
    (lambda lines: lines[:500] + [nudged(lines[500], "junction_area_drain")] + lines[501:], "junction"),
])
def test_a_damaged_table_is_refused(tables, tmp_path, change, message):
    with pytest.raises(lookup.TableError, match=message):
        lookup.Table.from_csv(damaged(tables, tmp_path, change))


def sweep_file(tmp_path, device, drop=None, rows=None, garble=False):
    vectors = characterise.vectors(device)
    names = ["v-sweep"] + [vector for vector in vectors if vector != drop]
    points = characterise.vgs_points()[:rows]
    lines = [" ".join(names)] + [" ".join(["%g" % v] + ["1e-9"] * (len(names) - 1)) for v in points]
    if garble:
        lines[3] = lines[3].replace("1e-9", "1e-9x", 1)
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_whole_sweep_file_is_read(tmp_path):
    values = characterise.read_sweep(sweep_file(tmp_path, "nfet_01v8_lvt"), "nfet_01v8_lvt", "tt nfet_01v8_lvt")
    assert values.shape == (151, 1 + len(characterise.LENGTHS) * 2 * len(characterise.QUANTITIES) + 2 * 2)


@pytest.mark.parametrize("index, length", [(2 * characterise.FINGERS * len(characterise.QUANTITIES) + 2, "0.75"),
                                           (-1, "1.0")])
def test_a_missing_vector_names_corner_device_and_length(tmp_path, index, length):
    vector = characterise.vectors("pfet_01v8_lvt")[index]
    path = sweep_file(tmp_path, "pfet_01v8_lvt", drop=vector)
    with pytest.raises(characterise.CharacteriseError, match=rf"ss_cold pfet_01v8_lvt L {length}: .* lacks"):
        characterise.read_sweep(path, "pfet_01v8_lvt", "ss_cold pfet_01v8_lvt")


@pytest.mark.parametrize("rows, garble, message", [(150, False, "150 VGS points"), (None, True, "not numbers")])
def test_a_short_or_garbled_sweep_is_refused(tmp_path, rows, garble, message):
    path = sweep_file(tmp_path, "nfet_01v8_lvt", rows=rows, garble=garble)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_sweep(path, "nfet_01v8_lvt", "tt nfet_01v8_lvt")


def test_a_sweep_file_becomes_rows_for_every_length(tmp_path):
    sweep_file(tmp_path, "nfet_01v8_lvt")
    sweeps = [{"file": "sweep.txt", "vds": 0.2, "vsb": 0.4}]
    frame = characterise.tabulate(tmp_path, sweeps, "nfet_01v8_lvt", "tt nfet_01v8_lvt")
    assert list(frame.columns) == characterise.COLUMNS and len(frame) == len(characterise.LENGTHS) * 151


@pytest.mark.parametrize("column, message", [(1, "L 0.35: sweep.txt holds a value"),
                                             (-1, "L 1.0: sweep.txt holds a junction")])
def test_a_sweep_value_that_is_not_finite_is_refused(tmp_path, column, message):
    path = sweep_file(tmp_path, "nfet_01v8_lvt")
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[column] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    sweeps = [{"file": "sweep.txt", "vds": 0.2, "vsb": 0.4}]
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.tabulate(tmp_path, sweeps, "nfet_01v8_lvt", "tt nfet_01v8_lvt")


def test_a_sweep_that_ngspice_never_wrote_is_refused(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="tt nfet_01v8_lvt: ngspice wrote no"):
        characterise.read_sweep(tmp_path / "absent.txt", "nfet_01v8_lvt", "tt nfet_01v8_lvt")


def test_an_ngspice_error_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "QUANTITIES", characterise.QUANTITIES + ["nonsense"])
    with pytest.raises(characterise.CharacteriseError, match="tt nfet_01v8_lvt"):
        characterise.run("nfet_01v8_lvt", "tt", "tt", 27, tmp_path)


def test_a_missing_model_library_is_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(characterise.CharacteriseError, match="model library"):
        characterise.library()


def test_the_corners_are_the_specification_s(tmp_path):
    found = characterise.corners()
    assert found["ss_cold"] == ("ss", -40) and found["ff_hot"] == ("ff", 85) and len(found) == 7
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(characterise.CharacteriseError, match="no \\[\\[corner\\]\\]"):
        characterise.corners(tmp_path / "limits.toml")


@pytest.mark.parametrize("difference, expected", [(0.0499, False), (0.0501, True), (-0.0499, False), (-0.0501, True)])
def test_a_fact_is_marked_just_past_five_percent(difference, expected):
    from gleansize import report
    assert report.marked(difference) == expected


def test_the_report_needs_its_tables(tmp_path):
    from gleansize import report
    with pytest.raises(lookup.TableError, match="missing"):
        report.render(tmp_path)


def test_the_binary_copy_holds_the_table_of_record(tables):
    binary = lookup.load("nfet_01v8_lvt", "tt", tables)
    record = lookup.Table.from_csv(characterise.table_path("tt", "nfet_01v8_lvt", tables))
    assert list(binary.lengths) == characterise.LENGTHS and binary.lengths[-1] == 8.0
    for name in lookup.QUANTITIES:
        assert np.array_equal(binary.values[name], record.values[name]), name


def test_a_binary_copy_loads_from_its_own_folder(copied):
    assert lookup.load("nfet_01v8_lvt", "tt", copied).lengths[-1] == 8.0


def test_a_changed_table_of_record_is_refused(copied):
    path = characterise.table_path("tt", "nfet_01v8_lvt", copied)
    with gzip.open(path, "rt") as stream:
        lines = stream.read().splitlines()
    lines[500] = nudged(lines[500], "gds")
    with gzip.open(path, "wt", compresslevel=1) as stream:
        stream.write("\n".join(lines) + "\n")
    with pytest.raises(lookup.TableError, match="digest of the table of record"):
        lookup.load("nfet_01v8_lvt", "tt", copied)


@pytest.mark.parametrize("which", [characterise.table_path, characterise.binary_path])
def test_a_deleted_table_is_refused(copied, which):
    which("tt", "pfet_01v8_lvt", copied).unlink()
    with pytest.raises(lookup.TableError, match="missing"):
        lookup.load("pfet_01v8_lvt", "tt", copied)


def test_a_garbled_binary_is_refused(copied):
    path = characterise.binary_path("tt", "nfet_01v8_lvt", copied)
    path.write_bytes(path.read_bytes()[:1000])
    with pytest.raises(lookup.TableError, match="not a binary table"):
        lookup.load("nfet_01v8_lvt", "tt", copied)


def test_a_binary_of_another_grid_is_refused(copied, monkeypatch):
    monkeypatch.setattr(characterise, "VSB", characterise.VSB[:-1])
    with pytest.raises(lookup.TableError, match="vsb axis does not match"):
        lookup.load("nfet_01v8_lvt", "tt", copied)


def test_a_binary_of_another_deck_is_refused(copied, monkeypatch, tmp_path):
    template = tmp_path / "characterise.spice.j2"
    template.write_text(characterise.TEMPLATE.read_text().replace("\n", "\n* another deck\n", 1))
    monkeypatch.setattr(characterise, "TEMPLATE", template)
    with pytest.raises(lookup.TableError, match="digest of the characterisation deck"):
        lookup.load("nfet_01v8_lvt", "tt", copied)


def test_a_binary_of_another_model_library_is_refused(copied, monkeypatch, tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(characterise.library().parent, kit / "sky130A" / "libs.tech" / "combined")
    included = kit / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    included.write_text(included.read_text() + "* another model library\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PDK", "sky130A")
    characterise.library_digest.cache_clear()
    try:
        with pytest.raises(lookup.TableError, match="digest of the kit's model library"):
            lookup.load("nfet_01v8_lvt", "tt", copied)
    finally:
        characterise.library_digest.cache_clear()


def test_a_look_up_off_the_grid_is_refused_by_name(tables):
    from gleansize import array_model
    grid = array_model.Stack([lookup.load("nfet_01v8_lvt", "tt", tables)])
    assert grid.length_index(8.0) == len(characterise.LENGTHS) - 1
    with pytest.raises(lookup.RangeError, match="L 10 um"):
        grid.length_index(10.0)
