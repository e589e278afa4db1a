# Layout of gila_hv

`gila_hv` holds every thick-oxide device of the front end. It is drawn by `make layout` from `design/gila_hv.json` and the rendered `cells/gila_hv.spice`, through Magic's device generators for `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, with our own placement, rings and routing (`gila/layout/hv.py`, `RingedRows` in `gila/layout/route.py`, `Ring` in `gila/layout/magic.py`).

![gila_hv as KLayout draws it with the kit's colours](gila_hv.png)

The picture is drawn by `make pictures` (`python -m gila picture gila_hv --out doc`) from the GDS that `make layout` writes, here the layout of commit 0718166.

## Floorplan

The cell is two rows of devices, each in a guard ring of its own, with the gates of both rows facing the space between them.

| Ring | Kind | Net | Devices, left to right | Outer size |
|---|---|---|---|---|
| upper | n+ tap in the VDDH n-well | VDDH | MS, MUP1, MUP2, MQ | 5.77 x 5.54 um, well 0.33 um beyond |
| lower | p+ tap in the substrate | VSS | MSD, MSP, MUN2, MUN1, MD, MVCR, MR | 11.54 x 6.32 um |

- Each ring is a closed tap frame 0.29 um wide, contacted all round through licon, li1 and mcon, and strapped in metal1 on all four sides.
- There is one VDDH n-well, which holds the four thick PMOS and their ring. No other well lies within 2.0 um of it (nwell.8).
- The n+ tap of the upper ring keeps 0.76 um from the p+ tap of the lower ring (diff/tap.20). Inside the rings, NMOS diffusion keeps 0.37 um (diff/tap.15b) and PMOS diffusion 0.27 um (diff/tap.3) from the tap, and gate contacts keep 0.235 um from a p+ tap and 0.19 um from an n+ tap.
- Devices of equal width whose facing columns share a net share diffusion (MSP with MSD, MUN1 with MUN2, MUP1 with MUP2).
- Each ring holds its row's outer channel and its half of the middle channel. Nets run as metal2 tracks along the channels and change channel on metal3 trunks, which pass over the rings' metal1. The lower ring holds three outer tracks and one gate track, the upper ring one outer track and two gate tracks.
- Sources on a ring's own net reach that ring's outer strap by metal1, so VSS and VDDH take no track. Both are labelled on the outer strap of their ring, and every other port on the longest metal2 track of its net.
- `hv.py` lists three device orders and draws the smallest that routes. Today the third order wins.

## Checks

`signoff run signoff/gila.toml` in the CI run of a clean clone at commit 0718166 gave:

| Check | Result |
|---|---|
| drc, the kit's KLayout deck and Magic's full rules | no violation |
| lvs | 11 devices and 9 ports match |
| pex | 25.8 fF of wiring capacitance, of which 4.4 fF on ANODE and 0.9 fF on DET |
| fault `guard_ring_removed` | caught: `make ringcheck` prints `guard ring missing` for MS, MUP1, MUP2 and MQ |

`make ringcheck` in the same CI run finds all 11 thick devices, the seven NMOS in the p+ ring and the four PMOS in the n+ ring inside their n-well, each ring closed and contacted to metal1. As a second method, `tests/test_rings.py` draws the cell through Magic and compares the ring check's verdict on the GDS, device by device, with the ring that the layout writer placed around each device. The two agree for all 11 devices.

The wiring capacitance on ANODE comes on top of the 107.9 fF that `make size` models there (the SPAD's 100 fF and the junctions of the devices on it). The extracted netlist is not yet used by any row, because `gila_fe` has no layout and its rows are judged on the schematic.

## Area

| | um2 |
|---|---|
| drawn, bounding box from signoff's lvs at commit 0718166 | 158.6 |
| estimated by `make size` (`area.thick_cell`) | 233.1 |
| front end's budget, row `area` | 900 |

The estimate is 47 % high, so it stands on `signoff/pending` as `miss:predict/default/gila_hv.area_um2`. The estimate draws each device with Magic's own guard ring and takes the largest of those ring margins for the shared ring, and it adds half the tallest device's height for wiring. That gives ring blocks of 13.1 x 8.8 um (NMOS) and 7.3 x 8.5 um (PMOS with its well). The drawn rings are 11.5 x 6.3 um and 6.4 x 6.2 um with the well, because the shared rings sit closer to the devices, neighbours share diffusion, and the lower ring's channels need four tracks (1.7 um) where the estimate allows 2.3 um. The front end's estimate of 649.8 um2 counts the same two blocks as 177.6 um2 with their wiring, against 158.6 um2 drawn for the whole of `gila_hv`.
