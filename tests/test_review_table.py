"""The review table (doc/design_review.rst) parses and holds every finding with its guard."""
import os

import docutils.core
import docutils.nodes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDS = [f"R{k}" for k in range(1, 24)] + [f"case {k}" for k in range(1, 5)] + ["F1"]


def table_rows():
    with open(os.path.join(ROOT, "doc", "design_review.rst")) as f:
        doc = docutils.core.publish_doctree(f.read(), settings_overrides={"halt_level": 2})
    tables = list(doc.findall(docutils.nodes.table))
    assert len(tables) == 1
    rows = []
    for row in tables[0].findall(docutils.nodes.row):
        rows.append([entry.astext().strip() for entry in row.findall(docutils.nodes.entry)])
    return rows[0], rows[1:]


def test_every_finding_has_a_full_row():
    head, rows = table_rows()
    assert head == ["ID", "failing case", "severity", "fix, or the reason for none",
                    "test or run that covers it"]
    ids = [r[0] for r in rows]
    assert ids == IDS
    for r in rows:
        assert len(r) == 5 and all(r), r
        assert r[2] in ("high", "medium", "low"), r
