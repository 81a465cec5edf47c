"""Tank loss breakdown from a loopgain bench's run folder (run record R2).

Usage: python3 benches/tankloss.py RUN_FOLDER

RUN_FOLDER is a loopgain_tx or loopgain_listen folder that `signoff sim`
left, holding run.sp and cells.spice. The deck is copied once for each
variant with one part of the opened loop removed, the bank held at the code
the deck was written with, and the tank's parallel resistance 1/Re(Y) read
at one fixed frequency, the zero-phase frequency of the complete loop. The
copies are written beside run.sp and nothing else in the folder is changed.
"""

import re
import subprocess
import sys
from pathlib import Path

# Instance lines removed for each variant, by their first word.
VARIANTS = [
    ("complete", []),
    ("without the buffer", ["xbuf"]),
    ("without the replica gate networks", ["xload", "esinkp", "esinkn"]),
    ("without the bank", ["xbank"]),
    ("without the transconductor's outputs", ["xgm"]),
]


def first_control_span(lines):
    """Index range of the first .control ... .endc block (the code search)."""
    start = next(i for i, l in enumerate(lines) if l.strip() == ".control")
    end = next(i for i in range(start, len(lines)) if lines[i].strip() == ".endc")
    return start, end


def deck(lines, drop, f0, code):
    start, end = first_control_span(lines)
    out = []
    for i, line in enumerate(lines):
        if start <= i <= end:
            continue
        word = line.split()[0] if line.split() else ""
        if word in drop:
            continue
        out.append(line)
    text = "\n".join(out) + "\n"
    # the second block measures the loop first; keep only the impedance part
    levels = f"alter vcode = {code}\n"
    text, n = re.subn(r"(?s)\.control\n(alter vtxol = \$tl\n)?ac lin .*?set gains = \$&gain\n",
                      lambda m: ".control\nop\n" + levels
                      + ("set tl = $&v(txlevel)\nalter vtxol = $tl\n" if m.group(1) else ""),
                      text, count=1)
    if n != 1:
        raise SystemExit("tankloss: the deck's loop measurement was not found")
    text = text.replace("$f0s $f0s", f"{f0:.6e} {f0:.6e}")
    text = text.replace("let gmms = 1000 * $gains / zmag\n", "")
    text = text.replace('echo "gm_ms = $&gmms"\n', "")
    text = text.replace('let gmdeg = -180 / pi * cph(zv)\n', "")
    text = text.replace('echo "gm_phase_deg = $&gmdeg"\n', "")
    if "$f0s" in text or "$gains" in text:
        raise SystemExit("tankloss: the deck's measurement block has changed")
    return text


def rp(folder, name, text):
    path = folder / f"tankloss_{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                         capture_output=True, text=True)
    found = re.findall(r"^rp_ohm = ([-+0-9.eE]+)", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise SystemExit(f"tankloss: {path} gave no rp_ohm\n{run.stdout[-2000:]}")
    return float(found[0])


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    folder = Path(argv[1])
    lines = (folder / "run.sp").read_text().splitlines()
    log = (folder / "run.log").read_text()
    f0 = re.findall(r"^f0_ghz = ([0-9.eE+-]+)", log, re.M)
    if len(f0) != 1:
        raise SystemExit("tankloss: run.log holds no single f0_ghz")
    f0 = float(f0[0]) * 1e9
    code = re.findall(r"^opcode = (\d+)", log, re.M)
    if len(code) != 1:
        raise SystemExit("tankloss: no single operating code in the run")
    code = int(code[0])
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set ngbehavior=hsa\nset num_threads=1\n")
    print(f"tank parallel resistance at {f0 / 1e9:.4f} GHz, code {code}")
    for i, (name, drop) in enumerate(VARIANTS):
        print(f"{name:40s} {rp(folder, str(i), deck(lines, drop, f0, code)):7.1f} ohm")


if __name__ == "__main__":
    main(sys.argv)
