# ============================================================================
# tables.py                         reStructuredText tables of the studies
# ============================================================================

def print_head(head, widths):
    rule = " ".join("=" * w for w in widths)
    print(rule)
    print(" ".join(h.ljust(w) for h, w in zip(head, widths)))
    print(rule)
    return rule


def print_row(cells, widths):
    print(" ".join(c.ljust(w) for c, w in zip(cells, widths)))
