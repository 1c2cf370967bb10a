"""Pieces of reStructuredText for the generated records."""


def table(header, rows, gap=True):
    """A simple table whose columns fit their widest cell, then a blank line unless gap is false."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule] + ([""] if gap else [])
