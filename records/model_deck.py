# Model decks for the long records

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decks  # noqa: E402
from model import parameters as extract  # noqa: E402
from model.decks import MODEL_NAME  # noqa: E402

FIXTURE = ROOT / "bench" / "fixture.spice"
OUT = ROOT / "build" / "records"
CARDS = OUT / "card" / "spec" / "model"
CORNERS = ("tt_027C_1v80", "ss_n40C_1v70", "ff_125C_1v90")


class RecordError(Exception):
    """A record could not run, or its figures can't be trusted."""


class Corner:
    """One corner's model card and the header that the model bench ran under."""

    def __init__(self, name):
        self.name = name
        folder = CARDS / name
        self.header = folder / "header.spice"
        card = folder / f"{MODEL_NAME}.spice"
        if not card.is_file() or not self.header.is_file():
            raise RecordError(f"no model card at {name} in {folder}: run make records-cards")
        lines = [line for line in card.read_text().splitlines() if line.startswith(f".model {MODEL_NAME} ina_va ")]
        if len(lines) != 1:
            raise RecordError(f"{card} holds no .model {MODEL_NAME} line")
        self.card = lines[0]
        self.parameters = {}
        for field in self.card.split()[3:]:
            key, _, value = field.partition("=")
            try:
                self.parameters[key] = float(value)
            except ValueError:
                raise RecordError(f"{card}: {field} is not a parameter") from None
        self.vdd = self.header_value(".param vdd=")
        self.vcm = self.header_value(".param vcm=")
        self.temp = self.header_value(".temp ")

    def header_value(self, prefix):
        for line in self.header.read_text().splitlines():
            if line.startswith(prefix):
                try:
                    return float(line[len(prefix):])
                except ValueError:
                    break
        raise RecordError(f"{self.header} has no {prefix.strip()} line")


def deck(title, corner, name, control, elements=(), inp="inp"):
    """A model deck in the benches' fixture, closed by its end marker."""
    try:
        model = decks.model_lines(corner.card, inp)
    except extract.ModelError as error:
        raise RecordError(str(error)) from None
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{FIXTURE}"',
        *model,
        *elements,
        ".control",
        "set num_threads=1",
        *control,
        extract.end_marker(name, corner.name),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(folder, name, text, corner, wanted=()):
    """Run one deck in its folder and return the figures of its checked log."""
    try:
        text = decks.run(folder, name, text)
    except extract.ModelError as error:
        raise RecordError(f"{error} (at {corner.name})") from None
    log = folder / f"{name}.log"
    try:
        return extract.figures(text, name, corner.name, wanted)
    except extract.ModelError as error:
        raise RecordError(f"{error} (at {corner.name}, see {log})") from None


def read_table(path, columns):
    try:
        return extract.table(path, columns)
    except extract.ModelError as error:
        raise RecordError(str(error)) from None


class Record:
    """Figures and a table of one record, written to build/records when complete."""

    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.rows = []
        self.heading = []
        self.results = OUT / f"{name}.txt"
        self.table = OUT / f"{name}_table.md"
        OUT.mkdir(parents=True, exist_ok=True)
        for stale in (self.results, self.table):
            stale.unlink(missing_ok=True)

    def folder(self, corner):
        return OUT / self.name / corner.name

    def add(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise RecordError(f"{name} is {value}")
        self.figures[name] = value

    def write(self, notes=()):
        lines = [f"{name} = {value:.6g}" for name, value in self.figures.items()]
        self.results.write_text("\n".join(lines) + "\n")
        table = [f"| {' | '.join(self.heading)} |", f"|{'---|' * len(self.heading)}"]
        table += [f"| {' | '.join(row)} |" for row in self.rows]
        self.table.write_text("\n".join([*table, "", *notes, ""]))
        print("\n".join(lines))
        print()
        print("\n".join([*table, "", *notes]))
        print(f"{self.name}: results in {self.results} and {self.table}", flush=True)


def run(record_name, body):
    """Call body(); turn a record's errors into a plain message and exit status 1."""
    try:
        body()
    except RecordError as error:
        print(f"{record_name}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


def corners(arguments):
    """The corners named on the command line, or all three."""
    names = arguments or list(CORNERS)
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise RecordError(f"unknown corner {', '.join(unknown)}")
    return [Corner(name) for name in names]
