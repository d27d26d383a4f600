"""Merging of exactly parallel devices in a flat netlist extracted by Magic."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
MOSFET_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM_MODEL = re.compile(r"sky130_fd_pr__cap_mim_m3_\w+$")
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_(high_po|xhigh_po|generic_nd|generic_pd|iso_pw)\w*$")
DIODE_MODEL = re.compile(r"sky130_fd_pr__diode_\w+$")

DEVICES = ("mosfet", "mim", "resistor", "diode")
JUNCTION = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


@dataclass
class Statement:
    number: int
    lines: list
    kind: str = "other"
    name: str = ""
    nets: list = field(default_factory=list)
    model: str = ""
    parameters: dict = field(default_factory=dict)

    @property
    def text(self):
        return " ".join([self.lines[0]] + [line.lstrip()[1:] for line in self.lines[1:]])

    def fail(self, reason):
        raise NetlistError(f"line {self.number}: {reason}: {self.text.strip()}")


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(3) or "").lower()
    return float(text[:len(text) - len(suffix)]) * SCALE.get(suffix, 1.0)


def multiplier(statement):
    value = statement.parameters.get("m", (None, None, 1.0))[2]
    if value <= 0 or value != int(value):
        statement.fail("m is not a positive whole number")
    return int(value)


def statements(text):
    result = []
    for index, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            previous = result[-1] if result else None
            if previous is None or previous.kind in ("comment", "blank"):
                raise NetlistError(f"line {index}: continuation with no statement before it: {stripped}")
            previous.lines.append(line)
            continue
        kind = "blank" if not stripped else "comment" if stripped.startswith("*") else "other"
        result.append(Statement(index, [line], kind))
    return result


def split_fields(statement):
    body = statement.text
    comment = re.search(r"\s\$", body)
    if comment:
        body = body[:comment.start()]
    tokens = body.split()
    words = []
    parameters = {}
    for token in tokens[1:]:
        if "=" not in token:
            if parameters:
                statement.fail(f"'{token}' follows the parameters")
            words.append(token)
            continue
        spelled, _, value = token.partition("=")
        key = spelled.lower()
        if not key or not value:
            statement.fail(f"garbled parameter '{token}'")
        if key in parameters:
            statement.fail(f"parameter '{key}' given twice")
        try:
            parameters[key] = (spelled, value, number(value))
        except ValueError:
            statement.fail(f"parameter '{token}' is not a number")
    return tokens[0], words, parameters


def classify(statement):
    if statement.kind in ("comment", "blank"):
        return
    first = statement.text.split()[0].lower()
    if first.startswith("."):
        if first not in (".subckt", ".ends", ".end"):
            statement.fail(f"unknown control card '{first}'")
        statement.kind = first[1:]
        return

    name, words, parameters = split_fields(statement)
    statement.name = name
    statement.parameters = parameters
    letter = name[0].lower()

    if letter in ("c", "r"):
        if len(words) != 3 or parameters:
            statement.fail("expected two nets and a value")
        try:
            number(words[2])
        except ValueError:
            statement.fail(f"value '{words[2]}' is not a number")
        statement.kind = "parasitic"
        statement.nets = words[:2]
        return

    if letter == "d":
        if len(words) != 3 or not DIODE_MODEL.match(words[2].lower()):
            statement.fail("expected two nets and a diode of the kit")
        statement.kind = "diode"
        statement.nets, statement.model = words[:2], words[2]
        return

    if letter != "x":
        statement.fail(f"unknown element '{name}'")
    if len(words) < 2:
        statement.fail("no nets or no model")
    model = words[-1].lower()
    if not model.startswith(KIT_PREFIX):
        statement.fail(f"model '{words[-1]}' is not a device of the kit")
    statement.nets, statement.model = words[:-1], words[-1]
    for kind, pattern, count in (("mosfet", MOSFET_MODEL, 4), ("mim", MIM_MODEL, 2),
                                 ("resistor", RESISTOR_MODEL, 3)):
        if pattern.match(model):
            if len(statement.nets) != count:
                statement.fail(f"{len(statement.nets)} nets instead of {count}")
            present = sum(key in parameters for key in JUNCTION)
            if kind == "mosfet" and present not in (0, len(JUNCTION)):
                statement.fail("only some of ad, as, pd and ps given")
            multiplier(statement)
            statement.kind = kind
            return
    statement.fail(f"kit device '{words[-1]}' is not handled here")


def oriented(statement, drain):
    """Junction values with the drain taken at the given net."""
    values = {key: statement.parameters[key][2] for key in JUNCTION}
    if statement.nets[0].lower() == drain:
        return values
    return {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}


def match_key(statement, scope):
    nets = [net.lower() for net in statement.nets]
    model = statement.model.lower()
    if statement.kind == "mosfet":
        drain, gate, source, bulk = nets

        # Shorted dummies stay as extracted, since Magic can hang a whole net's junction on one of them.
        if drain == source:
            return None

        # nf stays in the match because another nf is another geometry to the model, not a multiplier.
        skipped = JUNCTION + MULTIPLIERS
        terminals = (gate, bulk, tuple(sorted((drain, source))), "ad" in statement.parameters)
    else:
        skipped = MULTIPLIERS
        terminals = tuple(nets)
    values = tuple(sorted((key, value) for key, (_, _, value) in statement.parameters.items()
                          if key not in skipped))
    return (scope, statement.kind, model, terminals, values)


def formatted(value):
    return format(value, ".12g")


def with_parameters(statement, changes):
    """The first member's line, one line long, with some parameters set."""
    parameters = {key: [spelled, value] for key, (spelled, value, _) in statement.parameters.items()}
    for key, value in changes.items():
        parameters.setdefault(key, [key, value])[1] = value
    fields = [statement.name] + statement.nets + [statement.model]
    return " ".join(fields + [f"{spelled}={value}" for spelled, value in parameters.values()])


def merged_line(members):
    first = members[0]
    total = sum(multiplier(member) for member in members)
    changes = {"m": str(total)}

    if first.kind == "mosfet":
        if "ad" in first.parameters:
            drain = first.nets[0].lower()
            sums = dict.fromkeys(JUNCTION, 0.0)
            for member in members:
                count = multiplier(member)
                for key, value in oriented(member, drain).items():
                    sums[key] += count * value
            for key in JUNCTION:
                changes[key] = formatted(sums[key] / total)
        if any("mult" in member.parameters for member in members):
            changes["mult"] = str(total)
    else:
        changes["mult"] = str(total)

    return with_parameters(first, changes)


def merge_parallel(text):
    """Netlist with exactly parallel MOSFETs and MIMs each written as one instance."""
    return merge_counted(text)[0]


def merge_counted(text):
    """Merged netlist, the number of devices merged and the number of instances they became."""
    parsed = statements(text)
    scope = None
    groups = {}
    names = set()
    for index, statement in enumerate(parsed):
        classify(statement)
        if statement.kind == "subckt":
            if scope is not None:
                statement.fail("nested subcircuit")
            words = statement.text.split()
            if len(words) < 2:
                statement.fail("subcircuit with no name")
            scope = words[1].lower()
            names = set()
        elif statement.kind == "ends":
            if scope is None:
                statement.fail(".ends with no subcircuit open")
            scope = None
            names = set()
        elif statement.name:
            if statement.name.lower() in names:
                statement.fail(f"second element named '{statement.name}'")
            names.add(statement.name.lower())
        if statement.kind in ("mosfet", "mim"):
            key = match_key(statement, scope)
            if key is not None:
                groups.setdefault(key, []).append(index)
    if scope is not None:
        raise NetlistError(f"subcircuit '{scope}' is not closed by .ends")
    if not any(statement.kind in DEVICES for statement in parsed):
        raise NetlistError("no devices in the netlist")

    replaced = {}
    dropped = set()
    for members in groups.values():
        if len(members) > 1:
            replaced[members[0]] = merged_line([parsed[index] for index in members])
            dropped.update(members[1:])
    merged = len(replaced) + len(dropped)

    output = []
    for index, statement in enumerate(parsed):
        if index in replaced:
            output.append(replaced[index])
        elif index not in dropped:
            output.extend(statement.lines)
    ending = "\n" if text.endswith(("\n", "\r")) else ""
    return "\n".join(output) + ending, merged, len(replaced)


def device_count(text):
    return sum(1 for statement in statements(text)
               if statement.kind == "other" and statement.text.split()[0][0].lower() in ("x", "d"))


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m txpll.extraction IN OUT")
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        text = source.read_text()
        reduced, merged, groups = merge_counted(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"{source}: {error}")
    target.write_text(reduced)
    print(f"{source}: {merged} devices merged into {groups}; "
          f"{device_count(text)} devices in, {device_count(reduced)} out")


if __name__ == "__main__":
    main(sys.argv[1:])
