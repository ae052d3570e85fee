"""Placement patterns: a named pattern expands to explicit unit sequences, one string per row.

Rows are returned exactly as they will be drawn. Nothing here mirrors or reorders a row later.
"""

NAMED = ("abba", "interdigitated")


class PatternError(ValueError):
    pass


def expand(pattern: str, counts: dict[str, int], rows: int) -> list[str]:
    """Unit sequences for `counts` (unit key -> units) placed by a named pattern in `rows` rows."""
    if pattern not in NAMED:
        raise PatternError(f"unknown pattern '{pattern}' (known: {', '.join(NAMED)})")
    if rows < 1:
        raise PatternError(f"rows must be 1 or more, not {rows}")
    if len(counts) < 2:
        raise PatternError(f"pattern {pattern} places two or more devices, not {len(counts)}")

    sizes = sorted(set(counts.values()))
    if len(sizes) != 1:
        listed = ", ".join(f"{key} {count}" for key, count in counts.items())
        raise PatternError(f"pattern {pattern} needs the same unit count for every device ({listed});"
                           " write the rows out to place unequal counts")
    count = sizes[0]
    if count % rows:
        raise PatternError(f"pattern {pattern} cannot place {count} units of each device in {rows} rows")
    per_row = count // rows

    keys = "".join(counts)
    if pattern == "abba":
        if per_row % 2:
            raise PatternError(f"pattern abba cannot place {count} units of each device in {rows} rows:"
                               " every row needs an even number of each")
        forward, backward = keys + keys[::-1], keys[::-1] + keys
        return [(forward if row % 2 == 0 else backward) * (per_row // 2) for row in range(rows)]

    # interdigitated: every row starts one device later than the row below
    return [(keys[row % len(keys):] + keys[:row % len(keys)]) * per_row for row in range(rows)]


def parse_rows(rows: list, counts: dict[str, int]) -> list[str]:
    """Check explicit sequences against the unit counts; spaces only separate groups for the reader."""
    if not rows:
        raise PatternError("explicit pattern has no rows")
    sequences = []
    for index, row in enumerate(rows):
        if not isinstance(row, str):
            raise PatternError(f"explicit row {index} is not a string of unit keys")
        sequence = row.replace(" ", "")
        if not sequence:
            raise PatternError(f"explicit row {index} is empty")
        unknown = sorted(set(sequence) - set(counts))
        if unknown:
            raise PatternError(f"explicit row {index} '{row}' names unknown units {', '.join(unknown)}")
        sequences.append(sequence)

    placed = {key: sum(sequence.count(key) for sequence in sequences) for key in counts}
    for key, count in counts.items():
        if placed[key] != count:
            raise PatternError(f"explicit rows place {placed[key]} units of {key}, but its count is {count}")
    return sequences
