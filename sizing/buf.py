"""Output inverter: widths for equal rise and fall delays into the counter's clock pin and its wire."""

from sizing import spice

CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WN = 1.0
WP_CHOICES = (1.5, 2.0, 2.5, 3.0, 3.5)
LENGTH = 0.15


def _deck(wp):
    ad_n, ad_p = 0.29 * WN, 0.29 * wp
    return "buffer delay\n" + spice.header() + f"""
.include {CELLS}
Vdd vdd 0 1.8
Vin drive 0 pulse(0 1.8 1n 0.3n 0.3n 10n 20n)
Xdrv drive 0 0 vdd vdd inb sky130_fd_sc_hd__inv_2
Xdrv2 inb 0 0 vdd vdd ph sky130_fd_sc_hd__inv_2
XMP clk ph vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={LENGTH} ad={ad_p} as={ad_p} pd={2 * wp + 0.58} ps={2 * wp + 0.58}
XMN clk ph 0 0 sky130_fd_pr__nfet_01v8 w={WN} l={LENGTH} ad={ad_n} as={ad_n} pd={2 * WN + 0.58} ps={2 * WN + 0.58}
Xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Cwire clk 0 20f
.control
set num_threads=1
tran 5p 25n
meas tran tfall trig v(ph) val=0.9 rise=1 targ v(clk) val=0.9 fall=1
meas tran trise trig v(ph) val=0.9 fall=1 targ v(clk) val=0.9 rise=1
.endc
.end
"""


def size():
    jobs = [(_deck(wp), spice.BUILD / "buf" / f"wp{wp}") for wp in WP_CHOICES]
    rows = []
    for wp, log in zip(WP_CHOICES, spice.run_many(jobs, workers=2)):
        found = spice.measures(log)
        rows.append((wp, found["trise"], found["tfall"]))
    best = min(rows, key=lambda row: abs(row[1] - row[2]))
    return {"wn": WN, "wp": best[0], "l": LENGTH, "rows": rows}


def report():
    result = size()
    lines = ["output buffer, tt 27 C 1.8 V, load dfxtp_1 clock pin and 20 fF",
             "  wp_um  rise_ns  fall_ns"]
    lines += [f"  {wp:5.2f}  {rise * 1e9:7.3f}  {fall * 1e9:7.3f}" for wp, rise, fall in result["rows"]]
    lines.append(f"  chosen: wn {result['wn']} um, wp {result['wp']} um, l {result['l']} um")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
