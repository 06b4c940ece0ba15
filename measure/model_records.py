import os
import re
import subprocess
import sys

import numpy as np

OUT = "build/model-records"
RECORD = "doc/model_records.md"
CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLIES = (3.0, 3.3, 3.6)
SETTLE_US = 40

# TRIM YIELD
PARTS = 200
SEED = 1
REFERENCE_ERROR = 0.03      # uniform, share of 1.2 V
OFFSET_SIGMA = 2.7e-3       # V, amplifier row of the whole run of commit 6bb857b
SEARCH_SETTLE_US = 20
THRESHOLD = 9.000 + 0.0145  # 9.000 V plus half of the 29 mV LSB
OUTPUT_LIMITS = (8.865, 9.135)

LINE = re.compile(r"^(code \S+ \S+ \S+|supply \S+ \S+ \S+|part \S+ \S+ \S+ \S+ \S+)\s*$")


class RecordError(RuntimeError):
    pass


def sweep_bench():
    instances, loops = [], []
    for corner in CORNERS:
        name = corner.upper()
        instances.append(f"""  real vdd_{corner} = `ALFHIV_{name}_VDD;
  real vout_{corner};
  real elec_{corner};
  logic [4:0] trim_{corner} = 5'd16;
  alfhiv_model #(`ALFHIV_{name}, .TEMP_C(`ALFHIV_{name}_TEMP)) model_{corner} (.vdd(vdd_{corner}), .en(1'b1),
    .vref(1.2), .trim(trim_{corner}), .sel(1'b0), .load_ua(10.0), .vout(vout_{corner}), .elec(elec_{corner}));""")
        loops.append(f"""    for (int code = 0; code < 32; code++) begin
      trim_{corner} = code[4:0];
      #({SETTLE_US}us);
      $display("code {corner} %0d %.5f", code, vout_{corner});
    end
    trim_{corner} = 5'd16;
    foreach (supplies[index]) begin
      vdd_{corner} = supplies[index];
      #({SETTLE_US}us);
      $display("supply {corner} %.2f %.5f", supplies[index], vout_{corner});
    end""")
    supplies = ", ".join(f"{supply}" for supply in SUPPLIES)
    return f"""`timescale 1ns / 1ps
`include "corners.svh"
module model_sweep;
  real supplies [0:{len(SUPPLIES) - 1}] = '{{{supplies}}};
{chr(10).join(instances)}

  initial begin
{chr(10).join(loops)}
    $finish;
  end
endmodule
"""


def yield_bench(references):
    return f"""`timescale 1ns / 1ps
`include "corners.svh"
module model_yield;
  real vref;
  real vout;
  real elec;
  real untrimmed;
  logic [4:0] trim;
  integer file;
  integer count;

  alfhiv_model #(`ALFHIV_TT, .TEMP_C(`ALFHIV_TT_TEMP)) model (.vdd(`ALFHIV_TT_VDD), .en(1'b1), .vref(vref),
    .trim(trim), .sel(1'b0), .load_ua(10.0), .vout(vout), .elec(elec));

  initial begin
    file = $fopen("references.txt", "r");
    for (int part = 0; part < {len(references)}; part++) begin
      count = $fscanf(file, "%f", vref);
      trim = 5'd16;
      #({SETTLE_US}us);
      untrimmed = vout;

      // successive approximation, a higher code raising the output
      trim = 5'd0;
      for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        trim[bit_index] = 1'b1;
        #({SEARCH_SETTLE_US}us);
        if (vout > {THRESHOLD}) trim[bit_index] = 1'b0;
      end
      #({SETTLE_US}us);
      $display("part %0d %.6f %.5f %0d %.5f", part, vref, untrimmed, trim, vout);
    end
    $finish;
  end
endmodule
"""


def references():
    generator = np.random.default_rng(SEED)
    error = generator.uniform(-REFERENCE_ERROR, REFERENCE_ERROR, PARTS)
    offset = generator.normal(0.0, OFFSET_SIGMA, PARTS)
    return 1.2 * (1 + error) + offset


def simulate(name, text, folder, root):
    with open(os.path.join(folder, f"{name}.sv"), "w") as handle:
        handle.write(text)
    command = ["iverilog", "-g2012", "-I", os.path.join(root, "model"), "-o", f"{name}.vvp",
               os.path.join(root, "model", "alfhiv_model.sv"), f"{name}.sv"]
    for step in (command, ["vvp", "-n", f"{name}.vvp"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"{' '.join(step)} exited with {result.returncode}: {result.stderr.strip()}")
    rows = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            rows.append(match[1].split())
        elif line.strip() and "$finish" not in line:
            raise RecordError(f"unread line of {name}: {line}")
    return rows


def source_lines(root):
    with open(os.path.join(root, "model", "corners.svh")) as handle:
        return [line[3:].strip() for line in handle if line.startswith("// ") and ":" in line and "Generated" not in line]


def record(sweep, parts, root):
    codes = {corner: {} for corner in CORNERS}
    supplies = {corner: {} for corner in CORNERS}
    for kind, corner, key, value in sweep:
        (codes if kind == "code" else supplies)[corner][key] = float(value)
    if any(len(codes[corner]) != 32 or len(supplies[corner]) != len(SUPPLIES) for corner in CORNERS):
        raise RecordError("the sweep is incomplete")
    if len(parts) != PARTS:
        raise RecordError(f"{len(parts)} parts of {PARTS}")
    untrimmed = np.array([float(part[3]) for part in parts])
    trimmed = np.array([float(part[5]) for part in parts])
    low, high = OUTPUT_LIMITS
    passed = int(np.sum((trimmed >= low) & (trimmed <= high)))
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True).stdout.strip()

    lines = ["# Model records", "",
             f"Written by `make model-records` (measure/model_records.py) at commit {commit}, from the real-number",
             "model in Icarus with the parameter sets of `model/corners.svh`:", ""]
    lines += [f"- {source}" for source in source_lines(root)]
    lines += ["", f"Every figure here comes from the model, at 10 uA, after {SETTLE_US} us at each setting. A parameter",
              "set holds its corner's temperature, so temperature is covered by the three sets.", "",
              "## Output over the trim codes", "",
              "| Code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for code in range(32):
        lines.append(f"| {code} | " + " | ".join(f"{codes[corner][str(code)]:.4f} V" for corner in CORNERS) + " |")
    steps = {corner: np.diff([codes[corner][str(code)] for code in range(32)]) for corner in CORNERS}
    lines += ["", "| Step between codes | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines.append("| smallest | " + " | ".join(f"{1000 * steps[corner].min():.2f} mV" for corner in CORNERS) + " |")
    lines.append("| largest | " + " | ".join(f"{1000 * steps[corner].max():.2f} mV" for corner in CORNERS) + " |")
    lines += ["", "## Output over the supply at code 16", "",
              "| Supply | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for supply in SUPPLIES:
        key = f"{supply:.2f}"
        lines.append(f"| {supply:.1f} V | " + " | ".join(f"{supplies[corner][key]:.4f} V" for corner in CORNERS) + " |")
    lines += ["", "## Trim yield", "",
              f"{PARTS} parts at tt (seed {SEED}), each with VREF uniform within ±{100 * REFERENCE_ERROR:.0f}% of 1.2 V and an",
              f"amplifier offset of sigma {1000 * OFFSET_SIGMA:.1f} mV, trimmed by a successive-approximation search against",
              f"{THRESHOLD:.4f} V ({SEARCH_SETTLE_US} us a step) and held.", "",
              "| Figure | Value |", "|---|---|",
              f"| Untrimmed output, code 16 | {untrimmed.min():.4f} to {untrimmed.max():.4f} V |",
              f"| Trimmed output | {trimmed.min():.4f} to {trimmed.max():.4f} V |",
              f"| Inside {low} to {high} V | {passed} of {PARTS} |", ""]
    return "\n".join(lines)


def main():
    root = os.getcwd()
    os.makedirs(OUT, exist_ok=True)
    folder = os.path.abspath(OUT)
    try:
        sweep = simulate("model_sweep", sweep_bench(), folder, root)
        with open(os.path.join(folder, "references.txt"), "w") as handle:
            handle.write("\n".join(f"{value:.6f}" for value in references()) + "\n")
        parts = simulate("model_yield", yield_bench(references()), folder, root)
        text = record(sweep, parts, root)
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(RECORD, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
