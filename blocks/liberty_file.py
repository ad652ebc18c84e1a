import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    comments: list = field(default_factory=list)

    def children(self, kind, name=None, **attributes):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)
                and all(group.attributes.get(key) == value for key, value in attributes.items())]

    def child(self, kind, name=None, **attributes):
        found = self.children(kind, name, **attributes)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} {kind} groups {name or ''} {attributes}")
        return found[0]

    def index(self, number):
        """index_1 or index_2 of a table, as numbers."""
        return numbers(self.attributes[f"index_{number}"][0], f"{self.kind} index_{number}")

    def rows(self):
        return [numbers(row, f"{self.kind} values") for row in self.attributes["values"]]

    def entry(self, index_1, index_2):
        return self.rows()[self.index(1).index(index_1)][self.index(2).index(index_2)]


def numbers(text, what):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what} holds {text!r}") from None


# A comment, a quoted string, a mark, or a word
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("[^"]*")|([(){};:,])|([^\s(){};:,"]+))', re.DOTALL)


def tokens(text):
    text = text.replace("\\\n", " ")
    end = len(text.rstrip())
    position, found = 0, []
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read the Liberty text at {text[position:position + 40]!r}")
        found.append(match.group(1) or match.group(2) or match.group(3) or match.group(4))
        position = match.end()
    return found


def next_word(words, word, position, what):
    try:
        return words.index(word, position)
    except ValueError:
        raise LibertyError(f"{what} has no {word!r}") from None


def parse_group(words, position, kind, name):
    group = Group(kind, name)
    while True:
        if position >= len(words):
            raise LibertyError(f"group {kind} ({name}) is not closed")
        word = words[position]
        if word == "}":
            return group, position + 1
        if word.startswith("/*"):
            group.comments.append(word[2:-2].strip())
            position += 1
            continue
        follower = words[position + 1] if position + 1 < len(words) else None

        if follower == ":":
            end = next_word(words, ";", position, f"{word} in {kind} ({name})")
            if any(item in ("(", ")", "{", "}") for item in words[position + 2:end]):
                raise LibertyError(f"{word} in {kind} ({name}) does not end with a semicolon")
            value = " ".join(words[position + 2:end]).strip('"')
            position = end + 1
        elif follower == "(":
            end = next_word(words, ")", position, f"{word} in {kind} ({name})")
            arguments = [item.strip('"') for item in words[position + 2:end] if item != ","]
            closing = words[end + 1] if end + 1 < len(words) else None
            if closing == "{":
                child, position = parse_group(words, end + 2, word, ", ".join(arguments))
                group.groups.append(child)
                continue
            if closing != ";":
                raise LibertyError(f"{word} in {kind} ({name}) does not end with a semicolon")
            value = arguments
            position = end + 2
        else:
            raise LibertyError(f"cannot read {word!r} in {kind} ({name})")

        if word in group.attributes:
            raise LibertyError(f"{word} is given twice in {kind} ({name})")
        group.attributes[word] = value


def read_liberty(path):
    """The library group of a Liberty file, with each group's attributes, groups and comments."""
    words = tokens(Path(path).read_text())
    while words and words[0].startswith("/*"):
        words.pop(0)
    if len(words) < 4 or words[1] != "(" or words[0] != "library":
        raise LibertyError(f"{path} does not start with a library group")
    end = next_word(words, ")", 0, "the library group")
    library, position = parse_group(words, end + 2, "library", " ".join(words[2:end]))
    if position != len(words):
        raise LibertyError(f"{path} has text after the library group")
    return library
