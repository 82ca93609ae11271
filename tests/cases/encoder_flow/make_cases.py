#!/usr/bin/env python3
# Flow report cases from one routed run
import json
import os

FOLDER = os.path.dirname(os.path.abspath(__file__))
SLOW_SETUP = "dout[0]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)   10.0952    9.4447    0.6505 (MET)"
SLOW_RECOVERY = "dout[4]$_DFF_PN0_/RESET_B (sky130_fd_sc_hd__dfrtp_1)   10.8703    7.4267    3.4435 (MET)"
FAST_HOLD = "dout[3] (output)                        0.0000    0.4279    0.4279 (MET)"
VIOLATION = """violation type: {kind}
\tsrcs: net:_{first}_ net:_{second}_
\tbbox = ( {x:.3f}, 20.125 ) - ( {right:.3f}, 20.295 ) on Layer met1
"""


def read(name):
    with open(os.path.join(FOLDER, name)) as stream:
        return stream.read()


def write(name, text):
    with open(os.path.join(FOLDER, name), "w") as stream:
        stream.write(text)


def sections(text):
    slow, fast = text.split("corner fast\n")
    return slow, "corner fast\n" + fast


def main():
    routed = read("timing_routed.rpt")
    slow, fast = sections(routed)
    metrics = json.loads(read("route_clean.json"))

    # List the fast corner first
    write("timing_fast_first.rpt", fast + "\n" + slow)

    # Miss setup at the slow corner
    write("timing_violated.rpt", routed.replace(
        SLOW_SETUP, "dout[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)   10.2792   11.1668   -0.8877 (VIOLATED)"))

    # Make the recovery check the worst setup path
    write("timing_recovery_worst.rpt", routed.replace(
        SLOW_RECOVERY, "dout[4]$_DFF_PN0_/RESET_B (sky130_fd_sc_hd__dfrtp_1)   10.8703   10.5714    0.2989 (MET)"))

    # Make the slow corner's hold the worst
    write("timing_slow_hold_worst.rpt", routed.replace(
        "dout[5] (output)                        0.0000    1.2979    1.2979 (MET)",
        "dout[5] (output)                        0.0000    0.2131    0.2131 (MET)"))

    # Broken reports
    write("timing_one_corner.rpt", slow)
    write("timing_empty.rpt", "")
    write("timing_no_paths.rpt", "corner slow\nNo paths found.\n" + fast)
    write("timing_unknown_corner.rpt", routed.replace("corner fast", "corner typical"))
    write("timing_corner_twice.rpt", slow + slow + fast)
    write("timing_garbled.rpt", routed.replace(FAST_HOLD, FAST_HOLD.replace("0.4279 (MET)", "0.4.79 (MET)")))
    write("timing_swapped_sign.rpt", routed.replace(
        SLOW_SETUP, "dout[0]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)   10.0952    9.4447   -0.6505 (VIOLATED)"))
    write("timing_wrong_status.rpt", routed.replace(
        SLOW_SETUP, "dout[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)   10.2792   11.1668   -0.8877 (MET)"))
    write("timing_truncated.rpt", routed[:routed.rindex("dout[3] (output)")])

    # Router violations
    listed = "".join(VIOLATION.format(kind=kind, first=10 + index, second=20 + index, x=4.0 * index,
                                      right=4.0 * index + 0.14)
                     for index, kind in enumerate(["Short", "Metal Spacing", "Short"]))
    write("drc_three.rpt", listed)
    write("drc_failed.rpt", "detailed routing stopped before its first iteration\n")
    for name, count in (("route_three.json", 3), ("route_two.json", 2), ("route_text_count.json", "3")):
        write(name, json.dumps(dict(metrics, detailedroute__route__drc_errors=count), indent=2) + "\n")
    write("route_no_count.json", json.dumps({key: value for key, value in metrics.items()
                                             if key != "detailedroute__route__drc_errors"}, indent=2) + "\n")
    write("route_garbled.json", json.dumps(metrics, indent=2)[:200] + "\n")


if __name__ == "__main__":
    main()
