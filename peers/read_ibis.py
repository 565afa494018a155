import json
import logging
import re
import sys
import traceback
from contextlib import contextmanager

TABLE_KEYS = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
ALL_KINDS = [
    "component", "pins", "rail_pins", "models", "model_type", "c_comp",
    "pulldown", "pullup", "gnd_clamp", "power_clamp",
    "rising_waveform", "falling_waveform", "ramp", "r_load",
]

COVERAGE = {
    "pyibis-ami": {
        "read": [
            "component", "pins", "models", "model_type", "c_comp",
            "pulldown", "pullup", "gnd_clamp", "power_clamp", "r_load",
        ],
        "not_read": {
            "rail_pins": "the parser drops [Pin] rows whose model_name is POWER, GND or NC",
            "rising_waveform": "the parser skips [Rising Waveform] (marked not implemented)",
            "falling_waveform": "the parser skips [Falling Waveform] (marked not implemented)",
            "ramp": "the parser keeps each dV/dt_r and dV/dt_f entry as one ratio, so dV and dt are not read",
        },
        "caveats": {
            "c_comp": "an NA beside a number reads as the typical value, so only typ NA NA reads back as NA",
            "r_load": "a [Ramp] without R_load reads as 50 ohm",
        },
    },
    "eda-ibis-parser": {
        "read": list(ALL_KINDS),
        "not_read": {},
        "caveats": {
            "numbers": "values are converted by the parser's own string2float, which knows no k or T scale letter",
        },
    },
}


class PeerError(Exception):
    def __init__(self, message, where=None):
        super().__init__(message)
        if where is not None:
            self.place = where


# PLACE IN THE FILE
# An error names the model, keyword and line where it came out. A field left
# out is unknown, and an empty model or keyword stands for the file level or
# the lines ahead of the first keyword.
KEYWORD_LINE = re.compile(r"\[([^\]]+)\](.*)")
FIRST_WORD = re.compile(r"\s*([^\s=|]+)")
FILE_KEYWORDS = {  # these close a [Model]
    "ibis_ver", "comment_char", "file_name", "file_rev", "date", "source", "notes", "disclaimer", "copyright",
    "component", "model_selector", "submodel", "external_circuit", "test_data", "test_load",
    "define_package_model", "interconnect_model_set", "end",
}


def canonical(name):
    return "_".join(name.replace("_", " ").split()).lower()


def place(model=None, keyword=None, line=None):
    fields = {"model": model, "keyword": keyword, "line": line}
    return {field: value for field, value in fields.items() if value is not None}


# The fields of an error raised inside win over those of where, which may be
# a function so that a costly place is found only for an error
@contextmanager
def reading(where):
    try:
        yield
    except Exception as error:
        outer = where() if callable(where) else where
        error.place = {**outer, **getattr(error, "place", {})}
        raise


class IbisText:
    def __init__(self, text):
        self.lines = text.splitlines()
        self.entries = []  # model and keyword in force, and the name that the line holds
        model, keyword = "", ""
        for line in self.lines:
            match = KEYWORD_LINE.match(line)
            if match:
                keyword = f"[{match.group(1).strip()}]"
                key = canonical(match.group(1))
                if key == "model":
                    words = match.group(2).split("|")[0].split()
                    model = words[0] if words else None  # a nameless model is unknown, not the file level
                elif key in FILE_KEYWORDS:
                    model = ""
            else:
                match = FIRST_WORD.match(line)
                key = canonical(match.group(1)) if match else ""
            self.entries.append((model, keyword, key))

    # parsec puts the end of a file that ends in a newline on the line after the last
    def at(self, line):
        line = min(line, len(self.lines))
        if line < 1:
            return {}
        model, keyword, _ = self.entries[line - 1]
        return place(model=model, keyword=keyword, line=line)

    def key(self, line):
        return self.entries[line - 1][2] if 1 <= line <= len(self.lines) else ""

    def holding(self, name):
        key = canonical(name.strip("[]"))
        return [self.at(number) for number, entry in enumerate(self.entries, start=1) if entry[2] == key]

    # First line of a model ("" for the file level) that holds a keyword or subparameter
    def place_of(self, model, name):
        for where in self.holding(name):
            if where.get("model") == model:
                return where
        return place(model=model, keyword=name if name.startswith("[") else None)

    def row_line(self, row, first, last):
        for number in range(max(first, 1), min(last, len(self.lines)) + 1):
            if self.lines[number - 1].split() == list(row):
                return number
        return None


def load_text(path):
    with open(path, encoding="utf-8", errors="replace") as channel:
        return IbisText(channel.read())


def corner(value):
    return "NA" if value is None else float(value)


def pin_entry(pins, signal, model):
    if signal in pins and pins[signal] != model:
        raise PeerError(f"signal {signal} is read with two models, {pins[signal]} and {model}")
    pins[signal] = model


def table_summary(rows, where):
    if not rows:
        raise PeerError(f"{where} reads with no rows")
    return {"rows": len(rows), "first": rows[0], "last": rows[-1]}


# PYIBIS-AMI
TABLE_NAMES = {
    "pulldown": "[Pulldown]", "pullup": "[Pullup]", "gnd_clamp": "[GND Clamp]", "power_clamp": "[POWER Clamp]",
}


# Reason and place of a parse that pyibis-ami gave up
def pyibis_failure(parser, message, text, source):
    found = re.search(r" at line (\d+), column \d+$", message)
    if not found:
        return message, {}
    where = source.at(int(found.group(1)))
    line = where.get("line")
    if line is None or source.key(line) not in ("model", "component"):
        return message, where

    # A [Model] or [Component] that pyibis-ami refuses fails with a reason of its own, which parsec drops for the
    # [End] that it expected there instead. The keyword is parsed again to get the reason back.
    start = sum(len(row) for row in text.splitlines(keepends=True)[:line - 1])
    result = parser.node(parser.IBIS_kywrd_parsers, {})(text, start)
    if result.status:
        return message, where
    stop_line = text.count("\n", 0, result.index) + 1
    stop = source.at(stop_line)
    inside = (stop.get("model") == where.get("model") and stop.get("line", 0) > line
              and source.key(stop["line"]) not in FILE_KEYWORDS | {"model"})
    if isinstance(result.expected, str) and result.expected.startswith("["):
        reason = result.expected
    elif inside:
        column = result.index - text.rfind("\n", 0, result.index)
        reason = f"expected: {result.expected} at line {stop_line}, column {column}"
    else:
        return message, where

    # A line that stopped the keyword short is the place, else the keyword that the reason names
    if inside:
        return reason, stop
    for name in re.findall(r"\[([^\]]+)\]", reason.partition(": ")[2]):
        named = source.place_of(where.get("model"), f"[{name}]")
        if "line" in named and named["line"] >= line:
            return reason, named
    return reason, where


# An exception out of the parse itself is placed at the [Model] that was being built, found in the traceback
def pyibis_crash_place(error, source):
    for frame, _ in reversed(list(traceback.walk_tb(error.__traceback__))):
        if frame.f_code.co_name == "model" and frame.f_globals.get("__name__") == "pyibisami.ibis.parser":
            name = frame.f_locals.get("nm")
            if isinstance(name, str):
                return source.place_of(name, "[Model]")
    return {}


def read_pyibis_ami(path):
    from pyibisami.ibis import parser

    try:
        with open(path, encoding="utf-8") as channel:
            text = channel.read()
    except OSError as error:
        error.place = place(model="", keyword="")
        raise
    source = IbisText(text)
    try:
        message, parsed = parser.parse_ibis_file(text)
    except Exception as error:
        error.place = pyibis_crash_place(error, source)
        raise
    if message != "Success!" or not parsed:
        raise PeerError(*pyibis_failure(parser, message, text, source))
    warnings = list(parsed.get("warnings", []))
    models = parsed["models"]

    # A model that ends early leaves its later keywords outside any [Model], where they are skipped without a
    # word. The place is the first such keyword that no model kept.
    for keyword in (*TABLE_KEYS, "ramp", "rising_waveform", "falling_waveform"):
        if keyword in parsed:
            lost = [where for where in source.holding(keyword)
                    if where.get("model") not in models or keyword not in models[where["model"]]._subDict]
            raise PeerError(f"[{keyword}] read outside any [Model]", lost[0] if lost else place(model=""))

    components = parsed["components"]
    if len(components) != 1:
        found = source.holding("[Component]")
        raise PeerError(f"{len(components)} [Component] keywords read, one expected",
                        found[1] if len(found) > 1 else place(model=""))
    (component_name, component), = components.items()
    pins = {}
    with reading(source.place_of("", "[Pin]")):
        for key, (model, _) in component.pins.items():
            if "(" not in key or not key.endswith(")"):
                raise PeerError(f"pin key {key} is not in the parser's pin(signal) form")
            pin_entry(pins, key[key.index("(") + 1:-1], model)
        if not pins:
            raise PeerError(f"[Component] {component_name} reads with no pins")

    summaries = {}
    for model_name, model in models.items():
        with reading(source.place_of(model_name, "[Model]")):
            # The raw parse of each keyword is kept only here; the public traits hold sorted tables and slopes.
            raw = model._subDict
            summary = {"type": raw["model_type"]}
            for keyword, value in raw.items():
                if value == "(Skipped.)":
                    warnings.append(f"[Model] {model_name}: [{keyword}] skipped by the parser")

            c_comp = raw.get("c_comp")
            if c_comp is not None:
                with reading(source.place_of(model_name, "C_comp")):
                    if not isinstance(c_comp, list) or len(c_comp) not in (1, 3):
                        raise PeerError(f"[Model] {model_name}: C_comp reads as {c_comp!r}")
                    if len(c_comp) == 1:
                        summary["c_comp"] = [float(c_comp[0]), "NA", "NA"]
                    else:
                        summary["c_comp"] = [float(x) for x in c_comp]

            tables = {}
            for keyword in TABLE_KEYS:
                if keyword in raw:
                    with reading(source.place_of(model_name, TABLE_NAMES[keyword])):
                        rows = [[float(voltage)] + [corner(i) for i in currents]
                                for voltage, currents in raw[keyword]]
                        tables[keyword] = table_summary(rows, f"[Model] {model_name} [{keyword}]")
            if tables:
                summary["tables"] = tables

            ramp = raw.get("ramp")
            if ramp is not None:
                with reading(source.place_of(model_name, "[Ramp]")):
                    summary["ramp"] = {"r_load": float(ramp["load"])}
            summaries[model_name] = summary
    if not summaries:
        raise PeerError("no [Model] read", place(model=""))

    return {"component": component_name, "pins": pins, "models": summaries, "warnings": warnings}


# EDA-IBIS-PARSER
# The reader gives the line in its message
def eda_reader_place(message, path):
    if message.startswith("IBISError: IBIS file not found"):
        return place(model="", keyword="")
    line = None
    for pattern in (r" at line (\d+) \(range \[\d+, \d+\]\)$", r" is not supported \(lines \[(\d+), \d+\]\)"):
        found = re.search(pattern, message)
        if found:
            line = int(found.group(1))
    if line is None and not message.startswith("IBISError: Last block must be '[End]'"):
        return {}
    try:
        source = load_text(path)
    except OSError:
        return {}
    return source.at(len(source.lines) if line is None else line)


def read_eda_ibis_parser(path):
    from ibis_parser import DictNode, IBISParser, TableNode

    def number(text):
        if text == "NA":
            return "NA"
        return IBISParser.string2float(text, True)

    def node(block, name, kind, where):
        found = block.get_node(name)
        if found is not None and not isinstance(found, kind):
            raise PeerError(f"{where} {name} reads as {type(found).__name__}, not {kind.__name__}",
                            place(line=found.line_number))
        return found

    def block_place(model, block):
        return place(model=model, keyword=f"[{block.name}]", line=block.line_number_range[0])

    def rows_of(block, where):
        table = node(block, "table", TableNode, where)
        if table is None:
            raise PeerError(f"{where} reads with no rows")
        rows = []
        for row in table.content:
            with reading(lambda: place(line=source.row_line(row, *block.line_number_range))):
                if len(row) != 4:
                    raise PeerError(f"{where} row {row} has not four columns")
                rows.append([number(row[0])] + [number(x) for x in row[1:]])
        return rows

    ibis = IBISParser(path)
    try:
        ibis.reader()
    except Exception as error:
        error.place = eda_reader_place(str(error), path)
        raise
    source = load_text(path)

    model_parts = {"Pulldown", "Pullup", "GND Clamp", "POWER Clamp", "Ramp", "Rising Waveform", "Falling Waveform"}
    for block in ibis.blocks:
        if block.name in model_parts:
            raise PeerError(f"[{block.name}] read outside any [Model]", block_place("", block))

    components = ibis.get_blocks("Component", quiet=True)
    if len(components) != 1:
        raise PeerError(f"{len(components)} [Component] keywords read, one expected",
                        block_place("", components[1]) if components else place(model=""))
    component = components[0]
    pin_blocks = component.get_blocks("Pin", quiet=True)
    if len(pin_blocks) != 1:
        raise PeerError(f"[Component] {component.title} reads with {len(pin_blocks)} [Pin] tables",
                        block_place("", pin_blocks[1]) if pin_blocks else block_place("", component))
    with reading(block_place("", pin_blocks[0])):
        pin_table = node(pin_blocks[0], "table", TableNode, "[Pin]")
        if pin_table is None:
            raise PeerError("[Pin] reads with no header")
        header = [column.lower() for column in pin_table.table_header[1:3]]
        if header != ["signal_name", "model_name"]:
            raise PeerError(f"[Pin] header reads as {pin_table.table_header}")
        pins = {}
        for row in pin_table.content:
            with reading(lambda: place(line=source.row_line(row, *pin_blocks[0].line_number_range))):
                pin_entry(pins, row[1], row[2])
        if not pins:
            raise PeerError(f"[Component] {component.title} reads with no pins")

    models = {}
    for block in ibis.get_blocks("Model", quiet=True):
        name = block.title
        where = f"[Model] {name}"
        with reading(block_place(name or None, block)):
            if not name:
                raise PeerError("a [Model] reads with no name")
            if name in models:
                raise PeerError(f"{where} is read twice")
            model_type = block.get_node("Model_type")
            if model_type is None:
                raise PeerError(f"{where} reads with no Model_type")
            summary = {"type": model_type.get().strip()}

            c_comp = node(block, "C_comp", DictNode, where)
            if c_comp is not None:
                with reading(place(line=c_comp.line_number)):
                    values = c_comp.get()
                    summary["c_comp"] = [number(values[column]) for column in ("typ", "min", "max")]

            tables = {}
            for keyword, key in (("Pulldown", "pulldown"), ("Pullup", "pullup"),
                                 ("GND Clamp", "gnd_clamp"), ("POWER Clamp", "power_clamp")):
                found = block.get_blocks(keyword, quiet=True)
                if len(found) > 1:
                    raise PeerError(f"{where} reads with {len(found)} [{keyword}] tables",
                                    block_place(name, found[1]))
                if found:
                    with reading(block_place(name, found[0])):
                        label = f"{where} [{keyword}]"
                        tables[key] = table_summary(rows_of(found[0], label), label)
            for keyword, key in (("Rising Waveform", "rising_waveform"), ("Falling Waveform", "falling_waveform")):
                for index, wave in enumerate(block.get_blocks(keyword, quiet=True), start=1):
                    label = f"{where} [{keyword}] {index}"
                    with reading(block_place(name, wave)):
                        entry = table_summary(rows_of(wave, label), label)
                        for fixture in ("R_fixture", "V_fixture"):
                            value = wave.get_node(fixture)
                            if value is not None:
                                with reading(place(line=value.line_number)):
                                    entry[fixture.lower()] = number(value.get())
                    tables[f"{key}_{index}"] = entry
            if tables:
                summary["tables"] = tables

            ramps = block.get_blocks("Ramp", quiet=True)
            if len(ramps) > 1:
                raise PeerError(f"{where} reads with {len(ramps)} [Ramp] keywords", block_place(name, ramps[1]))
            if ramps:
                with reading(block_place(name, ramps[0])):
                    ramp = {}
                    for edge in ("r", "f"):
                        entry = node(ramps[0], f"dV/dt_{edge}", DictNode, f"{where} [Ramp]")
                        if entry is None:
                            raise PeerError(f"{where} [Ramp] reads with no dV/dt_{edge}")
                        ramp[edge] = {}
                        with reading(place(line=entry.line_number)):
                            for column, text in entry.get().items():
                                if text == "NA":
                                    ramp[edge][column] = "NA"
                                    continue
                                parts = text.split("/")
                                if len(parts) != 2:
                                    raise PeerError(f"{where} [Ramp] dV/dt_{edge} {column} reads as {text}")
                                ramp[edge][column] = [number(part) for part in parts]
                    load = ramps[0].get_node("R_load")
                    if load is not None:
                        with reading(place(line=load.line_number)):
                            ramp["r_load"] = number(load.get())
                    summary["ramp"] = ramp
            models[name] = summary
    if not models:
        raise PeerError("no [Model] read", place(model=""))

    return {"component": component.title, "pins": pins, "models": models, "warnings": []}


READERS = {"pyibis-ami": read_pyibis_ami, "eda-ibis-parser": read_eda_ibis_parser}


def main(argv):
    if len(argv) != 3 or argv[1] not in READERS:
        print(json.dumps({"error": f"usage: read_ibis.py {'|'.join(READERS)} FILE"}))
        return 2
    peer, path = argv[1], argv[2]

    # Warnings of either parser go to the JSON, so stderr carries only a crash
    logging.basicConfig(level=logging.ERROR)
    try:
        summary = READERS[peer](path)
        summary["coverage"] = COVERAGE[peer]
        text = json.dumps(summary, allow_nan=False)
    except Exception as error:  # the peer's own message, whatever its class
        message = str(error) or type(error).__name__
        if not isinstance(error, PeerError) and type(error).__name__ not in message:
            message = f"{type(error).__name__}: {message}"
        print(json.dumps({"error": message, **getattr(error, "place", {})}))
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
