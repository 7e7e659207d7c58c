"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice sweeps."""

import bisect
import math
import os
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
WIDTH = 10.0
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 20.0, 40.0, 80.0)
VGS = tuple(round(0.025 * k, 3) for k in range(133))
VDS = tuple(round(0.05 + 0.1 * k, 3) for k in range(33))
VSB = tuple(round(0.15 * k, 2) for k in range(11))
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdd", "cgsol", "cgdol", "cjd", "cjs")
POSITIVE = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cjd", "cjs")
NOISE_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
NOISE_GMID = (4.0, 8.0, 12.0, 16.0, 20.0, 24.0)
NOISE_VDS = 1.0
NOISE_COLUMNS = ("gamma", "flicker")
# Narrow fingers carry a few percent more or less per um than the 10 um device of the main sweep, which is
# enough to move a mirror ratio, so each quantity is also swept at these finger widths, at VSB = 0 and on
# every second VGS and VDS point, and looked up as a correction to the main sweep. Fingers wider than
# WIDTH are taken as WIDTH.
FINGERS = (0.5, 1.0, 2.0, 4.0, WIDTH)
FINGER_VGS = VGS[::2]
FINGER_VDS = VDS[::2]
TABLE_KEYS = ("device", "corner", "process", "temp", "lengths", "vgs", "vds", "vsb", "noise_lengths", "noise_gmid",
              "fingers", "finger_vgs", "finger_vds",
              *(f"q_{name}" for name in QUANTITIES), *(f"f_{name}" for name in QUANTITIES),
              *(f"noise_{name}" for name in NOISE_COLUMNS))
FLICKER_HZ = 1e5
THERMAL_HZ = 1e7
BOLTZMANN = 1.380649e-23
# the repository, which the opamp model's .osdi path names as $ROOT
PROJECT = Path(__file__).resolve().parents[1]


def _corners(places):
    """(weight, index) of every grid corner around a point, from (start, share) along each axis."""
    corners = []
    for corner in range(2 ** len(places)):
        weight, index = 1.0, []
        for axis, (start, share) in enumerate(places):
            up = corner >> axis & 1
            weight *= share if up else 1 - share
            index.append(start + up)
        if weight:
            corners.append((weight, tuple(index)))
    return corners


class TableError(Exception):
    pass


def points(limits_path):
    """(corner, process, temp) of every corner at every temperature the limits file's rows name."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{limits_path}: {error}") from None
    temps = sorted({temp for row in limits.get("spec", []) for temp in row.get("at", {}).get("temp", [])})
    found = []
    for corner in limits.get("corner", []):
        for temp in temps or [corner["temp"]]:
            found.append((corner["name"], corner["process"], float(temp)))
    if not found:
        raise TableError(f"{limits_path}: no corners")
    return found


def table_name(corner, temp):
    return f"{corner}_{temp:g}.npz"


# kit name and PDK root of every later ngspice run, set by choose_kit
_kit = None


def choose_kit(limits_path):
    """The kit that the limits file names, once it is found installed and agrees with PDK."""
    global _kit
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{limits_path}: {error}") from None
    kit = limits.get("kit")
    if not isinstance(kit, str) or kit in ("", ".", "..") or Path(kit).name != kit:
        raise TableError(f"{limits_path}: kit = {kit!r} is not the name of a kit")
    # The machine's default PDK is another kit, so a mismatch is refused rather than overridden.
    named = os.environ.get("PDK")
    if named is not None and named != kit:
        raise TableError(f"{limits_path} names kit {kit}, but PDK is {named}: set PDK={kit}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / kit).is_dir():
        raise TableError(f"kit {kit} is not installed under {root}")
    if not (root / kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise TableError(f"kit {kit} under {root} has no libs.tech/ngspice/.spiceinit")
    _kit = (kit, root)
    return kit


def _models():
    if _kit is None:
        raise TableError("no kit chosen: choose_kit reads it from the limits file")
    kit, root = _kit
    return root / kit / "libs.tech" / "ngspice"


def _ngspice(deck_text, folder):
    folder = Path(folder)
    shutil.copy(_models() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    kit, root = _kit
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=os.environ | {"PDK": kit, "PDK_ROOT": str(root), "OMP_NUM_THREADS": "1", "ROOT": str(PROJECT)})
    text = done.stdout + done.stderr
    (folder / "deck.log").write_text(text)
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 or bad:
        raise TableError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")
    return text


def _header(device, process, temp):
    sign = 1 if device == "nmos" else -1
    lines = [f"* gm/ID sweep of {DEVICES[device]} at {process}, {temp:g} C",
             f".lib {_models()}/models/cornerMOShv.lib mos_{process}",
             f".temp {temp:g}",
             ".param length=1u",
             f".param finger={WIDTH:g}u",
             f"vd d 0 {sign * 1.0}",
             f"vg g 0 {sign * 0.5}",
             "vb b 0 0",
             f"xm d g 0 b {DEVICES[device]} w={{finger}} l={{length}} ng=1"]
    return lines, sign


def sweep_deck(device, process, temp):
    lines, sign = _header(device, process, temp)
    probe = [f"@n.xm.n{DEVICES[device]}[{name}]" for name in QUANTITIES]
    body = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, length in enumerate(LENGTHS):
        # reset drops the save list, and without it the device vectors hold only the last point
        body += [f"alterparam length={length:g}u", "reset", "save " + " ".join(probe)]
        for j, vsb in enumerate(VSB):
            body += [f"alter vb dc={-sign * vsb:g}",
                     f"dc vg 0 {sign * VGS[-1]:g} {sign * (VGS[1] - VGS[0]):g} vd {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * (VDS[1] - VDS[0]):g}",
                     f"wrdata sweep_{k}_{j}.txt " + " ".join(probe), "destroy all"]
    step = FINGER_VGS[1] - FINGER_VGS[0], FINGER_VDS[1] - FINGER_VDS[0]
    for n, finger in enumerate(FINGERS[:-1]):
        for k, length in enumerate(LENGTHS):
            body += [f"alterparam finger={finger:g}u", f"alterparam length={length:g}u", "reset", "save " + " ".join(probe),
                     "alter vb dc=0",
                     f"dc vg 0 {sign * FINGER_VGS[-1]:g} {sign * step[0]:g} vd {sign * FINGER_VDS[0]:g} {sign * FINGER_VDS[-1]:g} {sign * step[1]:g}",
                     f"wrdata finger_{n}_{k}.txt " + " ".join(probe), "destroy all"]
    body += [".endc", ".end"]
    return "\n".join(lines + body) + "\n"


def _read_sweep(path, vgs=VGS, vds=VDS):
    rows = Path(path).read_text().split("\n")
    data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    if data.shape != (len(vgs) * len(vds), 1 + len(QUANTITIES)):
        raise TableError(f"{path}: {data.shape[0]} rows, not {len(vgs) * len(vds)}")
    return data[:, 1:].reshape(len(vds), len(vgs), len(QUANTITIES))


def noise_deck(device, process, temp, length, vgs):
    lines, sign = _header(device, process, temp)
    lines = [line for line in lines if not line.startswith(("vd ", "vg ", "xm "))]
    lines += [f"vd d 0 {sign * NOISE_VDS}", f"vg g 0 dc {sign * vgs:.4f} ac 1",
              f"xm dm g 0 b {DEVICES[device]} w={WIDTH:g}u l={length:g}u ng=1", "vm d dm 0", "hm out 0 vm 1",
              ".control", "set num_threads=1", "op", f"print @n.xm.n{DEVICES[device]}[gm]",
              f"noise v(out) vg dec 10 {FLICKER_HZ:g} {THERMAL_HZ:g}", "setplot noise1",
              "let current = onoise_spectrum", "print current[0] current[length(current) - 1]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build(device, corner, process, temp, out_folder):
    """Run the sweeps and the noise points of one device at one corner and temperature into a table."""
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out_folder) as work:
        _ngspice(sweep_deck(device, process, temp), work)
        grid = np.empty((len(LENGTHS), len(VSB), len(VDS), len(VGS), len(QUANTITIES)))
        for k in range(len(LENGTHS)):
            for j in range(len(VSB)):
                grid[k, j] = _read_sweep(Path(work) / f"sweep_{k}_{j}.txt")
        grid = np.abs(grid) if device == "pmos" else grid
        columns = {name: grid[..., n] / WIDTH for n, name in enumerate(QUANTITIES)}
        narrow = np.empty((len(FINGERS), len(LENGTHS), len(FINGER_VDS), len(FINGER_VGS), len(QUANTITIES)))
        for n, finger in enumerate(FINGERS[:-1]):
            for k in range(len(LENGTHS)):
                narrow[n, k] = _read_sweep(Path(work) / f"finger_{n}_{k}.txt", FINGER_VGS, FINGER_VDS) / finger
        narrow = np.abs(narrow) if device == "pmos" else narrow
        narrow[-1] = grid[:, 0, ::2, ::2, :] / WIDTH
        fingers = {name: narrow[..., n] for n, name in enumerate(QUANTITIES)}
        table = Table(device, corner, process, temp, columns, fingers=fingers)

        gamma = np.empty((len(NOISE_LENGTHS), len(NOISE_GMID)))
        flicker = np.empty_like(gamma)
        kelvin = temp + 273.15
        for k, length in enumerate(NOISE_LENGTHS):
            for j, gmid in enumerate(NOISE_GMID):
                # Weak inversion caps gm/ID, so the highest points may not exist at every corner.
                try:
                    vgs = table.vgs_for_gmid(length, gmid, NOISE_VDS, 0.0)
                except TableError:
                    gamma[k, j] = flicker[k, j] = math.nan
                    continue
                folder = Path(work) / f"noise_{k}_{j}"
                folder.mkdir()
                text = _ngspice(noise_deck(device, process, temp, length, vgs), folder)
                gm = _printed(text, "[gm]")
                low, high = _printed(text, "current[0]"), _printed(text, "current[length(current) - 1]")
                gamma[k, j] = high ** 2 / (4 * BOLTZMANN * kelvin * gm)
                flicker[k, j] = max(low ** 2 - high ** 2, 0.0) / gm ** 2 * WIDTH * length
        table.noise = {"gamma": gamma, "flicker": flicker}
    path = out_folder / device / table_name(corner, temp)
    table.save(path)
    return path


def _printed(text, name):
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().endswith(name):
            return float(words[1].split()[0])
    raise TableError(f"ngspice printed no {name}")


def _set_kit(chosen):
    global _kit
    _kit = chosen


def build_all(limits_path, out_folder, jobs=None):
    """Every device at every point of the limits file, in a process pool no larger than the core count.

    Yields (path, device, corner, temp) of each table as soon as it is written.
    """
    choose_kit(limits_path)
    cores = len(os.sched_getaffinity(0))
    jobs = max(1, min(jobs or cores, cores))
    tasks = [(device, corner, process, temp) for corner, process, temp in points(limits_path) for device in DEVICES]
    # The workers get the kit explicitly, because a pool that does not fork starts without it.
    with ProcessPoolExecutor(jobs, initializer=_set_kit, initargs=(_kit,)) as pool:
        futures = {pool.submit(build, *task, out_folder): task for task in tasks}
        try:
            for future in as_completed(futures):
                device, corner, _, temp = futures[future]
                yield future.result(), device, corner, temp
        finally:
            pool.shutdown(cancel_futures=True)


class Table:
    """Per-um densities of one device over (L, VSB, VDS, VGS), and its noise points."""

    def __init__(self, device, corner, process, temp, columns, noise=None, fingers=None):
        self.device, self.corner, self.process, self.temp = device, corner, process, float(temp)
        self.columns, self.noise, self.fingers = columns, noise or {}, fingers or {}
        # what a narrow finger adds over the 10 um one, in logarithms where the quantity is positive
        self._added = None
        if self.fingers:
            narrow = np.stack([self.fingers[name] for name in QUANTITIES], axis=-1)
            wide = narrow[-1]
            logs = np.log(np.maximum(narrow, 1e-30)) - np.log(np.maximum(wide, 1e-30))
            positive = np.array([name in POSITIVE for name in QUANTITIES])
            self._added = np.where(positive, logs, narrow - wide)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial.npz")
        np.savez(partial, device=self.device, corner=self.corner, process=self.process, temp=self.temp,
                 lengths=LENGTHS, vgs=VGS, vds=VDS, vsb=VSB, noise_lengths=NOISE_LENGTHS, noise_gmid=NOISE_GMID,
                 fingers=FINGERS, finger_vgs=FINGER_VGS, finger_vds=FINGER_VDS,
                 **{f"q_{name}": value for name, value in self.columns.items()},
                 **{f"f_{name}": value for name, value in self.fingers.items()},
                 **{f"noise_{name}": value for name, value in self.noise.items()})
        partial.replace(path)

    @classmethod
    def load(cls, folder, device, corner, temp):
        path = Path(folder) / device / table_name(corner, temp)
        rebuild = "rebuild it with `opsizer gmid`"
        if not path.is_file():
            raise TableError(f"no gm/ID table {path}: build it with `opsizer gmid`")
        # A truncated or garbled file can fail inside numpy or zipfile in many ways, and each of
        # them means the same thing here.
        try:
            data = np.load(path)
            if not isinstance(data, np.lib.npyio.NpzFile):
                raise ValueError("not an .npz archive")
            with data:
                missing = [key for key in TABLE_KEYS if key not in data.files]
                if missing:
                    raise TableError(f"gm/ID table {path} has no {', '.join(missing)}: {rebuild}")
                meta = (str(data["device"]), str(data["corner"]), float(data["temp"]))
                process = str(data["process"])
                axes = [tuple(map(float, data[name])) for name in ("lengths", "vgs", "vds", "vsb", "noise_lengths", "noise_gmid",
                                                                   "fingers", "finger_vgs", "finger_vds")]
                columns = {name: data[f"q_{name}"] for name in QUANTITIES}
                fingers = {name: data[f"f_{name}"] for name in QUANTITIES}
                noise = {name: data[f"noise_{name}"] for name in NOISE_COLUMNS}
        except TableError:
            raise
        except Exception as error:
            raise TableError(f"gm/ID table {path} is unreadable ({type(error).__name__}: {error}): {rebuild}") from None
        if meta != (device, corner, float(temp)):
            raise TableError(f"gm/ID table {path} holds {meta[0]} at {meta[1]}, {meta[2]:g} C, not {device} at {corner}, {temp:g} C: {rebuild}")
        shape = (len(LENGTHS), len(VSB), len(VDS), len(VGS))
        narrow = (len(FINGERS), len(LENGTHS), len(FINGER_VDS), len(FINGER_VGS))
        if (axes != [LENGTHS, VGS, VDS, VSB, NOISE_LENGTHS, NOISE_GMID, FINGERS, FINGER_VGS, FINGER_VDS]
                or any(column.shape != shape for column in columns.values())
                or any(column.shape != narrow for column in fingers.values())
                or any(grid.shape != (len(NOISE_LENGTHS), len(NOISE_GMID)) for grid in noise.values())):
            raise TableError(f"gm/ID table {path} was swept on another grid: {rebuild}")
        return cls(device, meta[1], process, meta[2], columns, noise, fingers)

    def _place(self, axis, value, name, logarithmic=False):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{self.device} {name} = {value:g} lies off the table ({axis[0]:g} to {axis[-1]:g})")
        index = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
        low, high = axis[index], axis[index + 1]
        if logarithmic:
            low, high, value = math.log(low), math.log(high), math.log(value)
        return index, (value - low) / (high - low)

    def point(self, length, vgs, vds, vsb=0.0, names=None, finger=WIDTH):
        """Quantities (all by default) per um of width at one bias, interpolated between grid points, for
        fingers of the given width."""
        places = [self._place(LENGTHS, length, "L", True), self._place(VSB, vsb, "VSB"),
                  self._place(VDS, vds, "VDS"), self._place(VGS, vgs, "VGS")]
        # Currents and conductances change exponentially below threshold, so those are
        # interpolated as logarithms.
        corners = _corners(places)
        added = self._narrowing(finger, length, vds, [vgs])
        added = None if added is None else added[0]
        found = {}
        for name in names or self.columns:
            grid = self.columns[name]
            value = 0.0
            for weight, index in corners:
                sample = grid[index]
                value += weight * (math.log(max(sample, 1e-30)) if name in POSITIVE else sample)
            if added is not None:
                value += added[QUANTITIES.index(name)]
            found[name] = math.exp(value) if name in POSITIVE else value
        return found

    def _narrowing(self, finger, length, vds, vgs):
        """What fingers of the given width add to every quantity over the 10 um device, at each VGS of an
        array, shaped (VGS, quantity); None for a finger of 10 um or more."""
        if finger >= WIDTH - 1e-9:
            return None
        if self._added is None:
            raise TableError(f"the {self.device} table at {self.corner}, {self.temp:g} C holds no finger widths: rebuild it with `opsizer gmid`")
        places = [self._place(FINGERS, finger, "finger width", True), self._place(LENGTHS, length, "L", True),
                  self._place(FINGER_VDS, min(max(vds, FINGER_VDS[0]), FINGER_VDS[-1]), "VDS")]
        vgs = np.clip(np.asarray(vgs, dtype=float), FINGER_VGS[0], FINGER_VGS[-1])
        index = np.clip(np.searchsorted(FINGER_VGS, vgs) - 1, 0, len(FINGER_VGS) - 2)
        share = ((vgs - np.asarray(FINGER_VGS)[index]) / (FINGER_VGS[1] - FINGER_VGS[0]))[:, None]
        added = np.zeros((len(vgs), len(QUANTITIES)))
        for weight, (n, k, j) in _corners(places):
            grid = self._added[n, k, j]
            added += weight * ((1 - share) * grid[index] + share * grid[index + 1])
        return added

    def vgs_for_current(self, length, vds, vsb, density, finger=WIDTH):
        """The VGS at which the drain current per um of width equals density, solved on the same
        interpolation as point(): log(ids) is linear in VGS between two grid points."""
        places = [self._place(LENGTHS, length, "L", True), self._place(VSB, vsb, "VSB"), self._place(VDS, vds, "VDS")]
        grid = self.columns["ids"]
        narrowing = self._narrowing(finger, length, vds, VGS)
        logs = np.zeros(len(VGS)) if narrowing is None else narrowing[:, QUANTITIES.index("ids")].copy()
        for weight, index in _corners(places):
            logs += weight * np.log(np.maximum(grid[index], 1e-30))
        target = math.log(density)
        above = np.flatnonzero(logs[1:] >= target)
        if not (logs[1] < target < logs[-1]) or len(above) == 0:
            return None
        k = above[0]
        return VGS[k] + (target - logs[k]) / (logs[k + 1] - logs[k]) * (VGS[k + 1] - VGS[k])

    def vgs_for_gmid(self, length, gmid, vds, vsb=0.0):
        """The VGS at which gm/ID equals gmid, found on the table between 0.2 V and the top of the sweep."""
        low, high = 0.2, VGS[-1]

        def ratio(vgs):
            values = self.point(length, vgs, vds, vsb)
            return values["gm"] / values["ids"]

        if not ratio(high) <= gmid <= ratio(low):
            raise TableError(f"{self.device} L = {length:g} um reaches no gm/ID of {gmid:g} (range {ratio(high):.1f} to {ratio(low):.1f})")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if ratio(middle) > gmid:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def noise_at(self, length, gmid):
        """Thermal factor gamma and flicker density times W L (V^2 um^2 / Hz at 100 kHz) near one point."""
        if not self.noise:
            raise TableError(f"the {self.device} table at {self.corner}, {self.temp:g} C holds no noise points")
        k = self._place(NOISE_LENGTHS, length, "noise L", True)
        j = self._place(NOISE_GMID, gmid, "noise gm/ID")
        found = {}
        for name, grid in self.noise.items():
            (a, s), (b, t) = k, j
            corners = grid[a:a + 2, b:b + 2]
            if not np.all(np.isfinite(corners)):
                raise TableError(f"{self.device} has no noise point near L = {length:g} um, gm/ID = {gmid:g} "
                                 f"at {self.corner}, {self.temp:g} C")
            found[name] = ((1 - s) * (1 - t) * corners[0, 0] + s * (1 - t) * corners[1, 0]
                           + (1 - s) * t * corners[0, 1] + s * t * corners[1, 1])
        return found
