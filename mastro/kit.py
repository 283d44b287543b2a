# ============================================================================
# kit.py                            IHP SG13G2 layers, rules and PCells
# ============================================================================

import os
import sys
import tempfile

import klayout.db as db

GRID = 5            # nm, database unit is 1 nm
DBU  = 0.001        # um per database unit

# ----------------------------------------------------------------------------
# Layers (layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "Metal1":   (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.label": (8, 25),
    "Metal2":   (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.label": (10, 25),
    "pSD":      (14, 0),
    "Via1":     (19, 0),
    "Via2":     (29, 0),
    "Metal3":   (30, 0),
    "Metal3.pin":   (30, 2),
    "Metal3.label": (30, 25),
    "NWell":    (31, 0),
    "Via3":     (49, 0),
    "Metal4":   (50, 0),
    "Metal4.pin":   (50, 2),
    "Metal4.label": (50, 25),
    "Via4":     (66, 0),
    "Metal5":   (67, 0),
    "Metal5.pin":   (67, 2),
    "Metal5.label": (67, 25),
    "TopVia1":  (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin":   (126, 2),
    "TopMetal1.label": (126, 25),
}

# ----------------------------------------------------------------------------
# Design rules used by the drawing code (nm)
# ----------------------------------------------------------------------------

RULES = {
    "activ_space":        210,
    "cont_size":          160,
    "cont_space":         180,
    "cont_activ_enc":      70,
    "cont_gate_space":    110,
    "cont_gate_space_narrow": 140,   # beside a finger narrower than a contact row
    "gate_ext":           180,
    "poly_activ_space":    70,
    "m1_cont_end":         50,
    "m1_width":           160,
    "m1_space":           180,
    "m1_area":          90000,   # nm2
    "via_size":           190,
    "via_enc":             10,   # Metal1 around Via1, two sides
    "via_enc_end":         50,   # Metal1 around Via1, other two sides
    "mx_width":           200,   # Metal2 and Metal3
    "mx_space":           210,
    "mx_space_wide":      240,   # beside a wire wider than 390 nm
    "mx_area":         144000,   # nm2
    "mx_via_enc":           5,
    "mx_via_enc_end":      50,
    "nwell_enc_pactiv":   310,
    "nwell_space_nactiv": 310,
    "nwell_enc_ntap":     240,
    "psd_enc":            180,
    "psd_enc_poly":       120,   # beyond a gate's end
    "psd_enc_ptap":        30,
    "via_space":          220,
    "least_width":        150,   # sg13_lv_nmos and sg13_lv_pmos
}


def snap(value_nm):
    """Round a coordinate in nm to the 5 nm grid."""
    return int(round(value_nm / GRID)) * GRID


def um(value_nm):
    return value_nm * DBU


# ----------------------------------------------------------------------------
# PCell library
# ----------------------------------------------------------------------------

_pcells_loaded = False


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2")
    if not root or not os.path.isdir(path):
        raise RuntimeError(f"ihp-sg13g2 not found under PDK_ROOT={root!r}")
    return path


def load_pcells():
    """Register the kit's SG13_dev PCell library with klayout.db."""
    global _pcells_loaded
    if _pcells_loaded:
        return
    python = os.path.join(kit_root(), "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    # The kit writes each PCell module to a fixed name in the temporary
    # folder while it loads, so two builds that start together can remove
    # each other's file. Each load gets a temporary folder of its own.
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="mastro-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = previous
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("SG13_dev PCell library did not register")
    _pcells_loaded = True


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
