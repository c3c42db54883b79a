"""Plain-text tables for the terminal."""


def table(rows, note=False):
    """Rows of strings in right-aligned columns; with note, the last column is left free."""
    rows = [list(row) for row in rows]
    fixed = len(rows[0]) - 1 if note else len(rows[0])
    widths = [max(len(row[index]) for row in rows) for index in range(fixed)]
    lines = []
    for row in rows:
        cells = [cell.rjust(width) for cell, width in zip(row, widths)] + row[fixed:]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)
