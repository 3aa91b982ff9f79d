"""Type out bench/op.sp, which prints the operating point of every MOS in the channel."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# channel instance of each block
INSTANCES = {
    "rebar_bias": ["xbias"],
    "rebar_bolo_bias": ["xbolo"],
    "rebar_gain_core": ["xgain.xcore"],
    "rebar_gain_bias": ["xgain.xgbias"],
    "rebar_follower": ["xfolp", "xfoln"],
}

DEVICE = re.compile(r"^(X\S+)\s.*\b(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\b", re.IGNORECASE)

HEAD = """REBAR op: operating point of every MOS in the channel (typed out by scripts/gen_op_bench.py)
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg
Ract bolo_act 0 10k rebar_bolometer
Rblind bolo_blind 0 10k rebar_bolometer

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
op
"""


def devices(root, cell):
    text = (root / "circuit" / f"{cell}.spice").read_text()
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            found.append((match.group(1).lower(), match.group(2).lower()))
    if not found:
        raise SystemExit(f"no MOS found in {cell}")
    return found


def main():
    # another tree's circuit/ and bench/ can be named on the command line
    root = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT
    lines = [HEAD]
    for cell, instances in INSTANCES.items():
        for instance in instances:
            lines.append(f"* {cell} as {instance}")
            for name, model in devices(root, cell):
                path = f"@m.xchan.{instance}.{name}.m{model}"
                label = f"{instance.split('.')[-1][1:]}_{name[1:]}"
                for quantity in ("vgs", "vds", "vdsat", "vth", "id", "gm"):
                    lines.append(f"let {label}_{quantity} = {path}[{quantity}]")
                lines.append(
                    f'echo "op {label} $&{label}_vgs $&{label}_vds $&{label}_vdsat '
                    f'$&{label}_vth $&{label}_id $&{label}_gm"'
                )
    for node in ("gp", "gn", "xgain.lsn", "xgain.xcore.m3n", "xgain.xcore.m5n", "xgain.foldn", "xgain.tail", "xfolp.drive"):
        lines.append(f'echo "node {node} $&v(xchan.{node})"')
    for node in ("iref", "bolo_act", "bolo_blind", "outp", "outn"):
        lines.append(f'echo "node {node} $&v({node})"')
    lines.append("let vin_cm = (v(bolo_act) + v(bolo_blind))/2")
    lines.append('echo "node vin_cm $&vin_cm"')
    lines.append("let isup_ua = -1e6*i(vsup)")
    lines.append('echo "isup_ua = $&isup_ua"')
    lines.append(".endc\n.end\n")
    out = root / "bench" / "op.sp"
    out.write_text("\n".join(lines))
    print(f"wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
