# MASTRO

MASTRO is a Python layout library for a battery-less IR-UWB tag in the IHP SG13G2
130 nm process, built only from its 1.2 V CMOS devices (sg13_lv_nmos, sg13_lv_pmos).
It draws devices through the kit's SG13_dev PCells with klayout.db, routes them, and
writes each cell's SPICE netlist from the same intent that it draws. Its first customer
is an impulse-radio pulse synthesizer: a gated differential ring oscillator that drives
an 8-bit H-bridge amplifier, whose code steps a sample-and-hold Gaussian envelope.

## 1  Use

Two commands are needed, run from the project's root with PDK_ROOT naming the
folder that holds ihp-sg13g2.

    make
    make check

The first builds every layout (build/gds/) and netlist (build/netlist/) from
source, the synthesizer's cells and the primitive gallery. When the project's
Python environment is missing, broken or older than pyproject.toml, it first
installs it in .venv/ with the python3.11 found on PATH (another can be named
by `make PYTHON3=...`): klayout, numpy, scipy, jinja2 and pytest from PyPI,
and the project itself in editable mode. An install that fails removes .venv/
and stops before anything is built. `make distclean` removes the build and the
environment.

`make check` runs pytest, the project's own layout rules (the substrate guard
ring around the ring oscillator, and the load matching of the ring nodes and
the phase-buffer outputs on the extracted carrier),
`signoff run signoff/primitives.toml` and `signoff run signoff/uwb_synth.toml`.
Every recipe, and every bench and fault build that signoff starts from it,
finds the environment's python first on PATH. `.ci/run` checks the tools and
PDK_ROOT and calls the same two commands.

The times below were measured on a clean clone of commit 7d44480 with an empty
HOME, PATH set to /usr/local/bin:/usr/bin:/bin and nothing else set but
PDK_ROOT, on this 8-core machine (`time make`, then `time make check`).

| command      | wall time  | CPU time   |
|--------------|------------|------------|
| `make`       | 22 s       | 21 s       |
| `make check` | 4 min 26 s | 14.6 min   |

Of the first, the environment takes about 18 s, measured alone with
`make $PWD/.venv/ready` on a second clean clone of the same commit.

## 2  Tools

The following tools must be installed.

| tool         | use                                                        |
|--------------|------------------------------------------------------------|
| signoff      | sign-off: DRC, LVS, extraction, benches over corners, lock |
| ngspice 45   | benches and studies                                        |
| Magic, Netgen| extraction and LVS, called by signoff                      |
| KLayout      | the kit's DRC deck, called by signoff                      |
| ihp-sg13g2   | the process kit, found under $PDK_ROOT                     |

Only a last line `SIGNOFF PASS` from signoff is a sign-off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending, which CI prints.

A stretch row gates nothing in CI, because signoff prints its figure and goes
on. Until it is met, or shown out of reach by analysis and three recorded
attempts, it still has a row of its own in signoff/pending
(project:stretch:ROW) with its best figure and the run that made it, and no
release is cut while the list holds a row.

## 3  Layout

| path            | content                                                  |
|-----------------|----------------------------------------------------------|
| mastro/         | cell model, netlister, router                            |
| mastro/compiler/ | weighted array compiler: placement, bank intent, bank router |
| mastro/primitives/ | devices, via stacks, guard rings, unit gate, matched pair, delay cell |
| mastro/gallery.py | every primitive by both drawing routes, for sign-off  |
| mastro/blocks/  | generators of the synthesizer's cells                    |
| mastro/rules/   | the project's own layout rules                           |
| mastro/measure.py | waveform figures used by the bench post scripts        |
| mastro/envelope.py | sample-and-hold Gaussian envelope, DCA curve, code quantiser |
| mastro/curve.py | the DCA's measured transfer curve, its reader and the msb_half_width prediction |
| mastro/spectrum.py | pulse periodogram, rejection, amplitude and the yield figure |
| schematic/      | hand-written leaf schematics, which the layout is drawn from |
| benches/        | ngspice testbenches and their post scripts               |
| study/          | design studies and their drivers                         |
| signoff/        | sign-off configuration, locked limits, pending list      |
| doc/            | studies and the design review table                      |
| tests/          | pytest; cases/ written here, fixtures/ from elsewhere, faults/ |

For hand runs of ngspice, set PDK=ihp-sg13g2 and copy the kit's .spiceinit beside the
deck.

The pulse benches take their envelope codes from benches/codes.toml, which
benches/codes.py generates (`make codes`) from the DCA's transfer curve
measured at tt on the whole top's C-only extraction (benches/dca_curve.toml,
not measured again on the R and C extraction; doc/synth_study.rst, section 3). That
table is written by `python study/top/curve.py` from the dca_curve bench at the
three sign-off corners, and the bench's deck by `python benches/dca_curve.py`.
The build never regenerates any of them, so a fault build runs the committed
table. The envelope and its codes are chosen in doc/envelope_study.rst, and
the curve is in doc/synth_study.rst.

## 4  Cells

Every block is drawn as two device rows facing one routing channel, the
n-row on the substrate ring's lower side and the p-row under an n-well tap
strip, so that both supplies run as straps beside their rows. The carrier
places its blocks in two such rows about a channel of Metal5 tracks, with the
ring in the middle of the lower row and the doubler above it, each side the
mirror image of the other. Every block carries Metal5 supply rails, and the
carrier lays a TopMetal1 band and plate over each row, which its VDD and VSS
ports sit on. Each leg's output leaves the leg by its outer side, and a
Metal5 pad takes it on to the carrier's end, where the top picks it up. The benches run on the carrier's and the top's R and C
extractions with their parallel fingers merged and their resistor networks
folded (`make pex`), on ngspice's KLU solver. `make crossings` runs the carrier's
benches at the sign-off corners and at eight crossings of the specification's
ranges (signoff/crossings.toml), outside CI; its table is in
doc/carrier_study.rst, section 13.5. The DCA's banks are tiled by the array
compiler (mastro/compiler/) from the unit transmission gate, each bit's units
spread about the bank's centre inside a ring of dummies; doc/compiler.rst
describes the compiler, the banks and their checks. `make dca-pex` extracts
dca8 and merges each bit's units, for the studies under study/compiler/. The
top cell places dca8 under the carrier's middle, between two blocks of code
buffers, with one channel of code lines above them; `make pex` extracts it
with each bit's units merged for the benches, and doc/synth_study.rst gives
its floorplan and figures. The cells that signoff judges are listed in the
following table.

| cell         | content                                                  |
|--------------|----------------------------------------------------------|
| uwb_synth    | the whole synthesizer: carrier, dca8 and the code buffers |
| carrier      | quadrature ring, bias, phase buffers, doubler, chains and legs |
| quad_ring    | both ring stages, mirrored, in one substrate guard ring  |
| carrier_bias | VCTRL to the starving biases VBN and VBP                 |
| phase_buffer | three-inverter buffer of one phase                       |
| doubler      | XNOR and XOR of the phases, its halves mirrored          |
| chain        | tapered driver of one leg gate                           |
| leg          | half-bridge leg                                          |
| code_buffers_left, code_buffers_right | the code buffers of bits 0, 1, 2 and 7, and of bits 3 to 6 |
| dca4, dca6, dca8 | the DCA's two banks of 4, 6 and 8 bits from the array compiler |

The CML cells of the first carrier path, which missed its budget, are kept
under study/ring/schematic/ as the record of that study.

## 5  Primitives

Every device is drawn by one of two routes, chosen by one argument: the kit's
SG13_dev PCells (`route="pcell"`) or the library's own klayout.db drawing
(`route="own"`), which draws the same diffusion, gates and implants. The
gallery (`make gallery`) holds every primitive by both routes, and
signoff/primitives.toml signs it off with the kit's DRC deck, LVS and a bench
that compares the two routes' currents at the three corners. The generators,
their parameters and what each route cannot draw are in doc/primitives.rst.
