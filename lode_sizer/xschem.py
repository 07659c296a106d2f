import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from lode_sizer.files import replace_files

HEADER = "v {xschem version="
RECORD_TAGS = set("vGKVSELBAPTNC")
SKIPPED_TAGS = set("#F")    # xschem reads these to the end of the line
SPACES = " \t\n;"           # attribute separators, as xschem's tokenizer has them
DECIMALS = 4
WHOLE = {"nf"}

# A value the writer may replace. Anything else (a quoted or Tcl expression)
# would be lost if overwritten, so it is refused instead.
PLAIN = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[A-Za-z]*\Z")
CLOSING_LINE = re.compile(r"^\]", re.MULTILINE)


class SchematicError(ValueError):
    """A schematic that cannot be read, or a size that cannot be written into it."""


@dataclass
class Instance:
    name: str
    line: int
    attributes: dict    # name -> [(value text, file start, file end)], in file order


# RECORDS
def line_of(text, position):
    return text.count("\n", 0, position) + 1


def closing_brace(text, opening, path):
    position = opening + 1
    while position < len(text):
        char = text[position]
        if char == "\\":
            position += 2
            continue
        if char == "}":
            return position
        if char == "{":
            raise SchematicError(f"{path}:{line_of(text, position)}: unescaped '{{' inside a braced field "
                                 f"opened on line {line_of(text, opening)}")
        position += 1
    raise SchematicError(f"{path}:{line_of(text, opening)}: brace never closes")


def records(text, path):
    """Yield (tag, fields, start) for every record; a field is ('brace' or 'word', start, end)."""
    position = 0
    size = len(text)
    while True:
        while position < size and text[position] in " \t\r\n":
            position += 1
        if position == size:
            return
        start = position
        tag = text[position]
        position += 1

        if tag in SKIPPED_TAGS:
            newline = text.find("\n", position)
            position = size if newline < 0 else newline
            continue
        if tag == "[":
            closing = CLOSING_LINE.search(text, position)
            if not closing:
                raise SchematicError(f"{path}:{line_of(text, start)}: embedded symbol has no closing ']' line")
            position = closing.end()
            continue
        if tag == "}":
            raise SchematicError(f"{path}:{line_of(text, start)}: '}}' closes no brace")
        if tag not in RECORD_TAGS:
            end = text.find("\n", start)
            raise SchematicError(f"{path}:{line_of(text, start)}: unknown record {text[start:end][:40]!r}")

        fields = []
        while True:
            while position < size and text[position] in " \t\r":
                position += 1
            if position == size or text[position] == "\n":
                break
            if text[position] == "{":
                end = closing_brace(text, position, path)
                fields.append(("brace", position + 1, end))
                position = end + 1
            elif text[position] == "}":
                raise SchematicError(f"{path}:{line_of(text, position)}: '}}' closes no brace")
            else:
                end = position
                while end < size and text[end] not in " \t\r\n{}":
                    end += 1
                fields.append(("word", position, end))
                position = end
        yield tag, fields, start


# ATTRIBUTES
def unescape(text, start, end):
    """The braced field as xschem holds it, and the file offset of each of its characters."""
    chars = []
    places = []
    position = start
    while position < end:
        if text[position] == "\\":
            position += 1
        if text[position] != "\r":
            chars.append(text[position])
            places.append(position)
        position += 1
    return "".join(chars), places


def tokens(props):
    """(name, value or None, value start, value end) for each attribute, in order."""
    found = []
    position = 0
    size = len(props)
    while True:
        while position < size and props[position] in SPACES:
            position += 1
        if position == size:
            return found
        start = position
        while position < size and props[position] not in SPACES and props[position] != "=":
            position += 1
        name = props[start:position]
        if not name or '"' in name or "\\" in name:
            raise SchematicError(f"attribute name {props[start:position + 10]!r} cannot be parsed")

        look = position
        while look < size and props[look] in SPACES:
            look += 1
        if look == size or props[look] != "=":
            found.append((name, None, position, position))
            continue
        look += 1
        while look < size and props[look] in SPACES:
            look += 1

        value_start = look
        quoted = escaped = False
        while look < size:
            char = props[look]
            if escaped:
                escaped = False
            elif char == "\\":
                escaped = True
            elif char == '"':
                quoted = not quoted
            elif char in SPACES and not quoted:
                break
            look += 1
        if quoted or escaped:
            raise SchematicError(f"value of {name} has an unbalanced quote")
        found.append((name, props[value_start:look], value_start, look))
        position = look


def bare(value):
    """A value with its unescaped quotes and backslashes dropped, as xschem reads a name."""
    return re.sub(r'\\(.)|["\\]', lambda match: match.group(1) or "", value)


def parse(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such file") from None
    except OSError as error:
        raise SchematicError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise SchematicError(f"{path}: not UTF-8 text (byte {error.start})") from None
    if not text.startswith(HEADER):
        raise SchematicError(f"{path}: not an xschem file, its first line must begin with '{HEADER}'")

    instances = {}
    for tag, fields, start in records(text, path):
        if tag != "C":
            continue
        line = line_of(text, start)
        if not valid_instance_fields(text, fields):
            raise SchematicError(f"{path}:{line}: instance record is not "
                                 "'C {symbol} x y rotation flip {attributes}'")
        props, places = unescape(text, fields[5][1], fields[5][2])
        try:
            found = tokens(props)
        except SchematicError as error:
            raise SchematicError(f"{path}:{line}: {error}") from None

        attributes = {}
        for name, value, value_start, value_end in found:
            if value:
                span = (value, places[value_start], places[value_end - 1] + 1)
            else:
                span = ("", None, None)     # a bare flag or an empty value, never written over
            attributes.setdefault(name, []).append(span)

        # Records without a name cannot be addressed and are left out.
        name = bare(attributes["name"][0][0]) if "name" in attributes else ""
        if not name:
            continue
        if name in instances:
            raise SchematicError(f"{path}:{line}: instance {name} is named twice "
                                 f"(first on line {instances[name].line})")
        instances[name] = Instance(name, line, attributes)
    return text, instances


def valid_instance_fields(text, fields):
    kinds = [kind for kind, _, _ in fields]
    if kinds != ["brace", "word", "word", "word", "word", "brace"]:
        return False
    try:
        for _, start, end in fields[1:3]:
            float(text[start:end])
        for _, start, end in fields[3:5]:
            int(text[start:end])
    except ValueError:
        return False
    return True


# NUMBERS
def number_text(value, whole):
    """Text for a positive size, plain and short, or None if it cannot be written."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return None
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        return None
    if whole:
        return str(int(value)) if value.is_integer() else None
    text = f"{value:.{DECIMALS}f}".rstrip("0").rstrip(".")
    return None if text == "0" else text


# READING AND WRITING
def read_instances(path):
    """Every named instance of a schematic, as {name: {attribute: value text}}.

    The value text is as xschem holds it, quotes included, and an attribute
    without a value reads as ''. An attribute given twice reads as its first
    value, as it does in xschem. A record without a name is left out.
    """
    _, instances = parse(path)
    return {name: {attribute: spans[0][0] for attribute, spans in instance.attributes.items()}
            for name, instance in instances.items()}


def write_sizes(path, sizes):
    """Replace attribute values of named instances and keep every other byte.

    sizes is {instance: {attribute: number}}. Returns (instance, attribute, old,
    new) for each value whose text changed, in file order. Nothing is written
    unless every value can be, and the file is replaced in one rename.
    """
    data, changes = edit_sizes(path, sizes)
    if changes:
        replace_files({path: data})
    return changes


def edit_sizes(path, sizes):
    """The schematic's bytes with the new sizes, and the changes as write_sizes lists them."""
    path = Path(path)
    wanted = {}
    for instance, values in sizes.items():
        for attribute, value in values.items():
            whole = attribute in WHOLE
            text = number_text(value, whole)
            if text is None:
                kind = "a whole positive number" if whole else f"a finite positive number ({DECIMALS} decimals at most)"
                raise SchematicError(f"{path}: {instance}: {attribute}={value!r} is not {kind}")
            wanted.setdefault(instance, {})[attribute] = text

    text, instances = parse(path)
    edits = []
    for instance, values in wanted.items():
        if instance not in instances:
            raise SchematicError(f"{path}: no instance {instance}")
        found = instances[instance]
        for attribute, new in values.items():
            spans = found.attributes.get(attribute)
            if not spans:
                raise SchematicError(f"{path}:{found.line}: {instance} has no attribute {attribute}")
            if len(spans) > 1:
                raise SchematicError(f"{path}:{found.line}: {instance} gives {attribute} {len(spans)} times")
            old, start, end = spans[0]
            if not PLAIN.match(old) or text[start:end] != old:
                raise SchematicError(f"{path}:{found.line}: {instance} has {attribute}={old}, "
                                     "which is not a plain number and is not overwritten")
            if old != new:
                edits.append((start, end, instance, attribute, old, new))

    edits.sort()
    pieces = []
    position = 0
    for start, end, _, _, _, new in edits:
        pieces += [text[position:start], new]
        position = end
    pieces.append(text[position:])
    return "".join(pieces).encode("utf-8"), [(instance, attribute, old, new) for _, _, instance, attribute, old, new in edits]
