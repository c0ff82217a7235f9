# ============================================================================
# merge_fingers.py    Parallel fingers of an extracted netlist as one device
# ============================================================================
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
PASSIVE    = re.compile(r"sky130_fd_pr__(res|cap)_\w+", re.IGNORECASE)
JUNCTION   = ("ad", "as", "pd", "ps")
SWAPPED    = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES     = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER     = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?",
                        re.IGNORECASE)


class Refused(Exception):
    pass


def number(word, card):
    match = NUMBER.fullmatch(word)
    if match is None:
        raise Refused(f"cannot read the number {word!r} in: {card}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1)


def joined(text):
    """Cards with their continuation lines, and the comment lines apart."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards or cards[-1].startswith("*"):
                raise Refused(f"a continuation line follows no card: {line}")
            cards[-1] += " " + line[1:].strip()
        elif line.strip():
            cards.append(line.strip())
    return cards


class Transistor:
    def __init__(self, card):
        words = card.split()
        nets = [word for word in words[1:] if "=" not in word]
        pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
        if len(nets) != 5 or any("=" in word for word in words[1:6]):
            raise Refused(f"a transistor needs drain, gate, source, bulk and model: {card}")
        if any(not key or not value for key, value in pairs):
            raise Refused(f"cannot read a parameter of: {card}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = nets
        self.values = {}
        for key, value in pairs:
            if key.lower() in self.values:
                raise Refused(f"{key} is given twice in: {card}")
            self.values[key.lower()] = value
        for key in ("m", "mult"):
            if key in self.values:
                raise Refused(f"{self.name} already carries {key}={self.values[key]}, "
                              f"which this script does not merge")
        for key in ("w", "l", *JUNCTION):
            if key not in self.values:
                raise Refused(f"{self.name} has no {key}: {card}")
        self.card = card
        self.size = {key: number(value, card) for key, value in self.values.items()
                     if key in ("w", "l", *JUNCTION)}

    def group(self):
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                self.size["w"], self.size["l"])

    def junctions(self, drain):
        """ad, as, pd and ps with the drain on the given net."""
        if self.drain == drain:
            return {key: self.size[key] for key in JUNCTION}
        return {SWAPPED[key]: self.size[key] for key in JUNCTION}

    def others(self):
        return {key: value for key, value in self.values.items() if key not in JUNCTION}


def merged(fingers):
    """One card for a group of parallel fingers, with m, mult and mean junctions."""
    first = fingers[0]
    if len(fingers) == 1:
        return first.card
    for finger in fingers[1:]:
        if finger.others() != first.others():
            raise Refused(f"{first.name} and {finger.name} are parallel but differ in "
                          f"{sorted(set(first.others().items()) ^ set(finger.others().items()))}")
    total = {key: sum(finger.junctions(first.drain)[key] for finger in fingers)
             for key in JUNCTION}
    values = {key: f"{total[key] / len(fingers):.6g}" if key in JUNCTION else value
              for key, value in first.values.items()}
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    words += [f"{key}={value}" for key, value in values.items()]
    # Give the kit's mult as well as m: m multiplies the device, and the kit
    # scales each device's mismatch by 1/sqrt(w*l*mult) and knows no m, so
    # with m alone the merged fingers drew one finger's mismatch together.
    count = len(fingers)
    return " ".join(words + [f"m={count}", f"mult={count}"])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def merge(text, source):
    """The netlist with each group of parallel fingers as one device."""
    cards = joined(text)
    heads = [card for card in cards if card.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise Refused(f"{source} holds {len(heads)} .subckt cards, not one")
    name = heads[0].split()[1]
    start = cards.index(heads[0])
    ends = [n for n, card in enumerate(cards) if card.lower().split()[0] == ".ends"]
    if len(ends) != 1 or ends[0] < start:
        raise Refused(f"{source} does not end its .subckt {name} once")
    if not cards[0].startswith(f"* {name}, extracted by Magic"):
        raise Refused(f"{source} is no extraction by Magic: it does not begin "
                      f"with '* {name}, extracted by Magic'")

    before, body, after = cards[1:start], cards[start + 1:ends[0]], cards[ends[0] + 1:]
    for card in before + after:
        if not card.startswith("*") and not card.lower().startswith(".global"):
            raise Refused(f"cannot place this card outside the .subckt: {card}")

    groups, order = {}, []
    for card in body:
        words = card.split()
        models = [word for word in words[1:] if "=" not in word][-1:]
        letter = card[0].upper()
        if letter == "*":
            order.append(card)
        elif letter in "RC" and len(words) == 4 and "=" not in card:
            number(words[3], card)
            order.append(card)
        elif letter == "X" and models and TRANSISTOR.fullmatch(models[0]):
            finger = Transistor(card)
            key = finger.group()
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(finger)
        elif letter == "X" and models and PASSIVE.fullmatch(models[0]):
            order.append(card)
        else:
            raise Refused(f"cannot parse this card: {card}")

    lines = [merged(groups[entry]) if isinstance(entry, tuple) else entry for entry in order]
    fingers = sum(len(group) for group in groups.values())
    head = (f"* {name}, extracted by Magic with parallel fingers merged by m: generated by "
            f"layout/merge_fingers.py from {source}, {fingers} transistors as {len(groups)}")
    return "\n".join([head, *before, heads[0], *lines, cards[ends[0]], *after, ""]), fingers, len(groups)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    # Remove the old netlist on every refusal, so that no bench simulates it
    target.unlink(missing_ok=True)
    if not source.is_file():
        sys.exit(f"merge_fingers.py: no extracted netlist at {source}")
    try:
        text, fingers, devices = merge(source.read_text(), sys.argv[1])
    except Refused as error:
        sys.exit(f"merge_fingers.py: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {fingers} transistors as {devices}")
