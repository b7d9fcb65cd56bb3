# ---------------------------------------------------------------------------
# markdown.py : Markdown tables for the study reports
# ---------------------------------------------------------------------------


def table(header, rows):
    """A pipe table: one header line, the rule, and a line for each row."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)
