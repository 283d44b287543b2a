# ============================================================================
# intent.py                         bank subcircuit from the placement
# ============================================================================

from mastro.cell import Instance, Intent

# unit ports: the two shared terminals, the gate lines and the supplies
UNIT_PORTS = ("A", "B", "C", "CB", "VDD", "VSS")
DUMMY_NETS = {"A": "VSS", "B": "VSS", "C": "VSS", "CB": "VDD", "VDD": "VDD", "VSS": "VSS"}


def line_names(bits):
    return [f"C{bit}" for bit in range(bits)] + [f"CB{bit}" for bit in range(bits)]


def bank_ports(bits):
    return line_names(bits) + ["A", "B", "VDD", "VSS"]


def bank_intent(placement, unit_name):
    """One unit instance a site; a dummy has both gates off and its terminals on VSS."""
    instances = []
    for site in placement.sites:
        if site.bit is None:
            nets = dict(DUMMY_NETS)
        else:
            nets = {"A": "A", "B": "B", "C": f"C{site.bit}", "CB": f"CB{site.bit}",
                    "VDD": "VDD", "VSS": "VSS"}
        instances.append(Instance(f"X{site.row}_{site.column}", unit_name,
                                  [nets[port] for port in UNIT_PORTS]))
    return Intent(ports=bank_ports(len(placement.weights)), instances=instances)
