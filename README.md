# MASTRO

MASTRO is a Python layout library for a battery-less IR-UWB tag in the IHP SG13G2
130 nm process, built only from its 1.2 V CMOS devices (sg13_lv_nmos, sg13_lv_pmos).
It draws devices through the kit's SG13_dev PCells with klayout.db, routes them, and
writes each cell's SPICE netlist from the same intent that it draws. Its first customer
is an impulse-radio pulse synthesizer: a gated differential ring oscillator that drives
an 8-bit H-bridge amplifier, whose code steps a sample-and-hold Gaussian envelope.

## 1  Use

Two commands are needed. The first builds every layout (build/gds/) and netlist
(build/netlist/) from source; the second runs the tests and the sign-off.

    make
    make check

`make check` runs pytest, the project's own guard-ring layout rule, and
`signoff run signoff/uwb_synth.toml`. `.ci/run` installs a Python 3.11 virtual
environment with klayout, numpy, scipy, jinja2 and pytest, and calls `make check`.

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

## 3  Layout

| path            | content                                                  |
|-----------------|----------------------------------------------------------|
| mastro/         | cell model, netlister, router, primitives                |
| mastro/blocks/  | generators of the synthesizer's cells                    |
| mastro/rules/   | the project's own layout rules                           |
| mastro/measure.py | waveform figures used by the bench post scripts        |
| schematic/      | hand-written leaf schematics, which the layout is drawn from |
| benches/        | ngspice testbenches and their post scripts               |
| study/          | design studies and their drivers                         |
| signoff/        | sign-off configuration, locked limits, pending list      |
| doc/            | studies and the design review table                      |
| tests/          | pytest; cases/ written here, fixtures/ from elsewhere, faults/ |

For hand runs of ngspice, set PDK=ihp-sg13g2 and copy the kit's .spiceinit beside the
deck.

## 4  Cells

The cells that signoff judges are listed in the following table. The carrier
path is designed at schematic level and is not drawn yet, so signoff holds its
rows to the schematic. The CML cells are the first carrier path, which missed
its budget. They keep their layouts and their DRC, LVS and extraction checks
until the carrier path is drawn, and no bench reads them any more.

| cell      | content                                              | layout            |
|-----------|------------------------------------------------------|-------------------|
| carrier   | quadrature ring, bias, phase buffers, doubler, chains and legs | none yet; rows held to the schematic |
| uwb_synth | CML ring, its bias and both converters               | drawn (CML path)  |
| ring      | three CML delay cells in a substrate ring            | drawn (CML path)  |
| ring_bias | bias of the CML ring                                 | drawn (CML path)  |
| cml2cmos  | CML to CMOS converter                                | drawn (CML path)  |

