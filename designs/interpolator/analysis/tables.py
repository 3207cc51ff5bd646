"""Result tables of the sizing script"""

import math


class Table:
    """A titled table of rows, printed as text and written as reStructuredText.

    Numbers are given with the format of their column, so every corner of a
    figure is printed alike.
    """

    def __init__(self, title, columns, formats=None):
        self.title = title
        self.columns = list(columns)
        self.formats = list(formats) if formats else ["{}"] * len(self.columns)
        if len(self.formats) != len(self.columns):
            raise ValueError(f"table {title!r} has {len(self.columns)} columns and {len(self.formats)} formats")
        self.rows = []
        self.section = None

    def add(self, *cells):
        if len(cells) != len(self.columns):
            raise ValueError(f"table {self.title!r} takes {len(self.columns)} cells, not {len(cells)}: {cells}")
        self.rows.append(list(cells))

    def cell_texts(self, row):
        texts = []
        for cell, form in zip(row, self.formats):
            if isinstance(cell, float) and not math.isfinite(cell):
                texts.append(str(cell))
            elif isinstance(cell, str):
                texts.append(cell)
            else:
                texts.append(form.format(cell))
        return texts

    def text(self):
        """The table as aligned plain text, for the terminal."""
        lines = [self.cell_texts(row) for row in self.rows]
        widths = [max(len(column), *(len(line[index]) for line in lines)) if lines else len(column)
                  for index, column in enumerate(self.columns)]
        rule = "  ".join("-" * width for width in widths)
        out = [self.title, rule, "  ".join(column.ljust(width) for column, width in zip(self.columns, widths)), rule]
        for line in lines:
            out.append("  ".join(text.rjust(width) if index else text.ljust(width)
                                 for index, (text, width) in enumerate(zip(line, widths))))
        out.append(rule)
        return "\n".join(out)

    def rst(self):
        """The table as a reStructuredText list-table, for the design description."""
        out = [f".. list-table:: {self.title}", "   :header-rows: 1", ""]
        for row in [self.columns] + [self.cell_texts(row) for row in self.rows]:
            first = True
            for text in row:
                out.append(f"   {'* -' if first else '  -'} {text}")
                first = False
        return "\n".join(out)
