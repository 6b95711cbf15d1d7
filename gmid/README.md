# gmid: gm/ID lookup tables for novrail_ldo

Knowledge-based sizing data for the regulator: ngspice sweeps of single
SKY130 devices (sky130A, W = 5 um, nf = 1) written to text tables, and a Tcl
package that interpolates them.

## Build the tables

Tables are build products under `build/gmid/` (about 85 MB each); they are not
committed.

    make tables                                 # all six, into build/gmid/
    tclsh gmid/sweep.tcl -device nfet_01v8_lvt -process tt -temp 27 \
        -out build/gmid/nfet_01v8_lvt_tt.tbl    # one table

Devices: `nfet_01v8_lvt`, `pfet_01v8`. Corners: `tt` 27 C, `ss` 0 C, `ff`
85 C. `PDK_ROOT` must point at the kit folder; ngspice runs in batch mode with
one thread from a run folder `FILE.run/` that holds its `.spiceinit`, deck and
log. See the head of `sweep.tcl` for the options and how the sweep runs.

Grid of the default tables:

| axis | values |
| --- | --- |
| L | 63 (nfet) or 54 (pfet) values from 0.15 to 8 um, every model bin edge e and e - 1e-5 um included |
| VGS | 0 to 1.8 V, 25 mV |
| VDS | 0 to 0.25 V in 12.5 mV, then to 1.8 V in 50 mV |
| VSB | 0, 0.2, 0.4, 0.6 V |
| noise | VDS 0.9 V, VSB 0, every L, VGS 0 to 1.8 V in 50 mV |

pfet tables hold magnitudes (|VGS|, |VDS|, |VSB|, |ID|).

## Use the package

    lappend auto_path /path/to/repo      ;# or TCLLIBPATH=/path/to/repo
    package require gmid
    set t [gmid::load [gmid::table_file nfet_01v8_lvt tt]]

| proc | returns |
| --- | --- |
| `gmid::load FILE` | handle (a broken or missing table is an error naming the file) |
| `gmid::table_file DEVICE PROCESS ?DIR?` | `DIR/DEVICE_PROCESS.tbl`, DIR default `$GMID_TABLES` or `build/gmid` |
| `gmid::info H ?KEY?` | header dict: device process temp w l vgs vds vsb noisevgs noisevds noisevsb counts file |
| `gmid::forward H L VGS VDS VSB ?-w W?` | dict: id gm gds cgg cdd (at width W um) id_w gm_id gm_gds gm_cgg ft cgg_w cdd_w gamma sid |
| `gmid::inverse H GMID L ?-vds V? ?-vsb V?` | dict: vgs id_w gm_gds gm_cgg ft cgg_w cdd_w gamma (defaults VDS 0.9, VSB 0) |
| `gmid::inverse_idw H IDW L ?-vds V? ?-vsb V?` | the same dict at a current density ID/W (A/um) |
| `gmid::drain_current GM GMID` | GM / GMID in A |
| `gmid::width H ID GMID L ?-vds V? ?-vsb V?` | width in um that carries ID at GMID and L |
| `gmid::size H GM GMID L ?-vds V? ?-vsb V?` | inverse dict plus gm id w gds cgg cdd |
| `gmid::close H` | forgets the table |

Units: um, V, A, S, F, S/A, A/um, F/um, rad/s (gm_cgg), Hz (ft), A^2/Hz (sid).
cgg = cgg + cgso + cgdo and cdd = cdd + capbd + cgdo of the BSIM4 operating
point. gamma = sid / (4 k T gm) comes from the noise section (VDS 0.9 V,
VSB 0) and is the kit model's channel thermal noise (tnoimod = 1). For
nfet_01v8_lvt it reads 1.2 to 1.4 in weak inversion and up to 1.9 in strong
inversion, above the usual 2/3, because of that noise model.

## Tests

    make test                                   # every tcltest file, tests/gmid/ among them

The forward and sizing tests read the tt tables from `$GMID_TABLES` (default
`build/gmid`); when a table is missing they fail. Build the tables first.
