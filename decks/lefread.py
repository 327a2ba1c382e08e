# LEF macro reader

import re

from decks.common import DeckError

TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;#]+')
NAMED_BLOCKS = {"SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}
PLAIN_BLOCKS = {"PROPERTYDEFINITIONS", "UNITS", "SPACING"}


class Tokens:
    def __init__(self, text, path):
        self.path = path
        self.items = []
        line, start = 1, 0
        for match in TOKEN.finditer(text):
            line += text.count("\n", start, match.start())
            start = match.start()
            if not match.group(0).startswith("#"):
                self.items.append((match.group(0), line))
        self.index = 0

    def more(self):
        return self.index < len(self.items)

    def peek(self):
        return self.items[self.index][0] if self.more() else None

    def take(self, what="a token"):
        if not self.more():
            raise DeckError(f"LEF {self.path} ends while {what} is expected")
        token = self.items[self.index]
        self.index += 1
        return token[0]

    def line(self):
        """Line of the token taken last."""
        return self.items[max(self.index - 1, 0)][1] if self.items else 0

    def fail(self, text):
        raise DeckError(f"LEF {self.path}, line {self.line()}: {text}")

    def expect(self, token, text):
        got = self.take(token)
        if got != token and not (token in (";", "BY", "LIBRARY") and got.upper() == token):
            self.fail(text)

    def number(self):
        token = self.take("a number")
        try:
            return float(token)
        except ValueError:
            self.fail(f"{token!r} is not a number")

    def keyword(self, what):
        """Next token as a keyword; LEF keywords are read in any case."""
        return self.take(what).upper()

    def keywords(self, kind, name):
        """Keywords of a block, up to its END name."""
        while True:
            keyword = self.keyword(f"END {name}")
            if keyword == "END":
                self.expect(name, f"{kind} {name} is not closed by END {name}")
                return
            if keyword == ";":
                self.fail("a stray ';'")
            yield keyword

    def statement(self):
        """Skip to the end of the current statement."""
        while self.take("';'") != ";":
            pass

    def block(self, name):
        """Skip to END name."""
        while True:
            token = self.keyword(f"END {name}")
            if token == "END" and self.peek() == name:
                self.take()
                return


def read_lef(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"LEF {path} cannot be read: {error}") from error
    tokens = Tokens(text, path)
    macros = {}
    while tokens.more():
        keyword = tokens.keyword("a keyword")
        if keyword == "MACRO":
            name = tokens.take("a macro name")
            macros[name] = read_macro(tokens, name)
        elif keyword in NAMED_BLOCKS:
            tokens.block(tokens.take("a name"))
        elif keyword in PLAIN_BLOCKS:
            tokens.block(keyword)
        elif keyword == "BEGINEXT":
            while tokens.keyword("ENDEXT") != "ENDEXT":
                pass
        elif keyword == "END":
            tokens.expect("LIBRARY", "END outside a block")
        elif keyword == ";":
            tokens.fail("a stray ';'")
        else:
            tokens.statement()
    if not macros:
        raise DeckError(f"LEF {path} has no MACRO")
    return macros


def read_macro(tokens, name):
    macro = {"size": (None, None), "pins": {}}
    for keyword in tokens.keywords("MACRO", name):
        if keyword == "SIZE":
            width = tokens.number()
            tokens.expect("BY", "SIZE lacks BY")
            macro["size"] = (width, tokens.number())
            tokens.expect(";", "SIZE is not closed by ';'")
        elif keyword == "PIN":
            pin = tokens.take("a pin name")
            macro["pins"][pin] = read_pin(tokens, pin)
        elif keyword == "OBS":
            read_geometry(tokens, {})
        else:
            tokens.statement()
    return macro


def read_pin(tokens, name):
    pin = {"use": "SIGNAL", "shapes": {}}
    for keyword in tokens.keywords("PIN", name):
        if keyword == "USE":
            pin["use"] = tokens.take("a USE value").upper()
            tokens.expect(";", "USE is not closed by ';'")
        elif keyword == "PORT":
            read_geometry(tokens, pin["shapes"])
        else:
            tokens.statement()
    return pin


def read_geometry(tokens, shapes):
    """Read LAYER, RECT and POLYGON statements up to END into shapes[layer]."""
    layer = None
    while True:
        keyword = tokens.keyword("END of a PORT or OBS")
        if keyword == "END":
            return
        if keyword == "LAYER":
            layer = tokens.take("a layer name")
            tokens.statement()
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                tokens.fail(f"{keyword} before any LAYER")
            if (tokens.peek() or "").upper() == "MASK":
                tokens.take()
                tokens.number()
            values = []
            while tokens.peek() != ";":
                values.append(tokens.number())
            tokens.take()
            if keyword == "RECT":
                if len(values) != 4:
                    tokens.fail("RECT needs four numbers")
                x1, y1, x2, y2 = values
                points = [(min(x1, x2), min(y1, y2)), (max(x1, x2), min(y1, y2)),
                          (max(x1, x2), max(y1, y2)), (min(x1, x2), max(y1, y2))]
            else:
                if len(values) < 6 or len(values) % 2:
                    tokens.fail("POLYGON needs three or more points")
                points = list(zip(values[0::2], values[1::2]))
            shapes.setdefault(layer, []).append(points)
        elif keyword == ";":
            tokens.fail("a stray ';'")
        else:
            tokens.statement()
