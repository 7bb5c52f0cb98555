# Study tool for the gain imbalance under mismatch, run by hand and not part of CI.
import argparse
import hashlib
import json
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "contributors"
CONFIG = ROOT / "signoff" / "soatune.toml"
FIGURE = "gain_imbalance_pn_db"

# The kit scales each device's mismatch by 1/sqrt(... * mult) and uses mult
# nowhere else, so a huge mult takes one device's mismatch out and leaves its
# nominal behaviour alone. Multiplicity stays with m.
SUPPRESSED_MULT = "1e12"

# CONTRIBUTOR GROUPS
# A list names instances of the cell, None takes every kit instance in it.
GROUPS = {
    "loads": {"input_pair": ["xrlpa", "xrlpb", "xrlna", "xrlnb"]},
    "m1": {"input_pair": ["xm1pa", "xm1pb", "xm1na", "xm1nb"]},
    "cascodes": {"input_pair": ["xm2p", "xm2n"]},
    "cfix": {"input_pair": ["xcfixp", "xcfixn"]},
    "banks": {"trim_bank": None},
    "followers": {"sf_buffer": None},
    "bias": {"bias_mirror": None, "precharge": None},
}
LEAVES = ["input_pair", "trim_bank", "bias_mirror", "precharge", "sf_buffer"]
TOTAL = "all"  # every device keeps its mismatch
NONE = "none"  # every device loses it
RUNS = [TOTAL, *GROUPS, NONE]
INPUTS = ["ip/*.spice", "board/*.spice", "benches/*", "soatune/*.py", "signoff/soatune*.toml"]


def owner(cell, instance):
    owners = [name for name, cells in GROUPS.items()
              if cell in cells and (cells[cell] is None or instance in cells[cell])]
    if len(owners) != 1:
        sys.exit(f"{cell} {instance}: in groups {owners or 'none'}, must be in exactly one")
    return owners[0]


def kept(group, cell, instance):
    return group == TOTAL or group != NONE and owner(cell, instance) == group


def suppress(line):
    if re.search(r"\bmult=\S+", line):
        return re.sub(r"\bmult=\S+", f"mult={SUPPRESSED_MULT}", line)
    return f"{line} mult={SUPPRESSED_MULT}"


def fingerprint():
    digest = hashlib.sha256()
    for pattern in INPUTS:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file():
                digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:12]


# NETLIST COPIES AND CONFIGURATION

def prepare(group):
    folder = OUT / group / "ip"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for source in sorted((ROOT / "ip").glob("*.spice")):
        lines = []
        for line in source.read_text().splitlines():
            if line.startswith("+"):
                sys.exit(f"{source}: continuation lines are not handled")
            instance = re.match(r"(?i)(x\S+)\s.*\bsky130_fd_pr__\w+", line)
            if instance and not kept(group, source.stem, instance[1].lower()):
                line = suppress(line)
            lines.append(line)
        (folder / source.name).write_text("\n".join(lines) + "\n")

    # The study runs on the leaf schematics, so the drawn core's own entry
    # goes and its children take its place.
    text = re.sub(r"(?ms)^\[\[cell\]\]\n.*?\n\n", "", CONFIG.read_text())
    text = text.replace('["lna_core", "sf_buffer"]', json.dumps(LEAVES))
    text, count = re.subn(r'(?m)^schematic\s*=.*$', f'schematic = "build/contributors/{group}/ip/{{cell}}.spice"',
                          text)
    if count != 1:
        sys.exit(f"{CONFIG}: expected one schematic line, found {count}")
    config = OUT / f"{group}.toml"
    config.write_text(text)
    done = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        sys.exit(done.stdout + done.stderr)
    return config


# SIMULATION

def figures(log):
    if not log.is_file():
        sys.exit(f"{log}: missing, see {OUT}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def run(group, samples, jobs):
    config = prepare(group)
    before = fingerprint()
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "rf", "--corner", "tt",
               "--samples", str(samples), "-j", str(jobs)]
    print(" ".join(command), flush=True)

    # Signoff refuses the 3 sigma rows and exits non-zero when every sample
    # gives the same figure, as a copy without mismatch can. The status is
    # therefore not checked, and the run folders are read instead.
    with open(OUT / f"{group}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)

    runs = ROOT / "build" / "signoff" / f"{config.stem}.sim.rf" / "spec" / "rf"
    result = {
        "inputs": before if fingerprint() == before else "changed during the run",
        "nominal": figures(runs / "tt" / "command.log"),
        "samples": [figures(runs / f"tt_sample_{seed}" / "command.log")[FIGURE] for seed in range(1, samples + 1)],
    }
    (OUT / f"{group}.json").write_text(json.dumps(result, indent=1))


# TABLE

def table():
    results = {group: json.loads((OUT / f"{group}.json").read_text())
               for group in RUNS if (OUT / f"{group}.json").is_file()}
    if TOTAL not in results:
        sys.exit(f"no {TOTAL} run in {OUT}")
    total = results[TOTAL]
    total_variance = statistics.variance(total["samples"])

    print(f"{'group':10} {'sigma':>7} {'mean pn':>8} {'+3s pn':>7} {'mean np':>8} {'+3s np':>7} {'share':>6}  nominal")
    for group, result in results.items():
        values = result["samples"]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        same = "same" if result["nominal"] == total["nominal"] else "differs"
        print(f"{group:10} {sigma:7.4f} {mean:8.4f} {mean + 3 * sigma:7.4f} {-mean:8.4f} {-mean + 3 * sigma:7.4f} "
              f"{100 * sigma ** 2 / total_variance:5.1f}%  {same}")

    # ADDITION CHECKS
    # Every copy draws the same random numbers for a seed, so the group
    # deviations add sample by sample. With 30 samples the cross terms between
    # groups do not average out, which the variance of the sum shows.
    parts = [results[group]["samples"] for group in GROUPS if group in results]
    if len(parts) == len(GROUPS):
        nominal = total["nominal"][FIGURE]
        summed = [sum(part[index] - nominal for part in parts) for index in range(len(total["samples"]))]
        residual = [whole - nominal - part for whole, part in zip(total["samples"], summed)]
        added = sum(statistics.variance(part) for part in parts)
        print(f"\nsum of group variances {added:.3e} dB2, total {total_variance:.3e} dB2, "
              f"ratio {added / total_variance:.3f}")
        print(f"variance of the summed deviations {statistics.variance(summed):.3e} dB2, "
              f"ratio {statistics.variance(summed) / total_variance:.3f}")
        print(f"total less the summed deviations, rms {statistics.fmean(r * r for r in residual) ** 0.5:.4f} dB")
    inputs = {result["inputs"] for result in results.values()}
    if len(inputs) > 1:
        print(f"\nwarning: the runs saw different inputs {sorted(inputs)}, rerun them together")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--group", choices=RUNS, help="run this group only")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--table", action="store_true", help="print the table from the last runs")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("a spread needs 2 samples or more")

    OUT.mkdir(parents=True, exist_ok=True)
    if not args.table:
        for group in [args.group] if args.group else RUNS:
            run(group, args.samples, args.jobs)
    table()


if __name__ == "__main__":
    main()
