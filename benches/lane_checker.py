# ==============================================================================
# lane_checker.py  Lane's D[23:0] words through the logic's own checker
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from benches.training import SOURCES
from model.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "benches" / "lane_checker.sv"
WORDS_MAX = 1024
SYMBOLS_A_PAIR = 16

PAIR = re.compile(r"pair (\d+) gray ([0-9a-f]{8}) mismatches (\d+)")
END = re.compile(r"end (\d+)")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed, so the logic's checker cannot run")
    return path


def checker_counts(words, folder):
    """Mismatches of the logic's PRBS7 checker in each 32-bit pair of D words.

    words holds D[23:0] at successive CK250 falls. empyx_logic, compiled in
    Icarus, pairs them in its gearbox, decodes them in therm2gray and predicts
    each bit in prbs7_check, whose ERRORS register adds these counts once it
    has locked. Returns the index of the later word of each pair and the count.
    """
    words = np.asarray(words)
    if words.ndim != 1 or not 2 <= words.size <= WORDS_MAX:
        raise MeasureError(f"{words.size} D words, 2 to {WORDS_MAX} are needed")
    if not np.issubdtype(words.dtype, np.integer) or np.any((words < 0) | (words >= 1 << 24)):
        raise MeasureError("D words must be integers of 24 bits")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "words.hex").write_text("".join(f"{int(word):06x}\n" for word in words))
    sources = [HARNESS] + [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing")

    # compile and run
    compiled = folder / "lane_checker.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "lane_checker", "-o", str(compiled)]
                           + [str(source) for source in sources], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0 or not compiled.is_file():
        raise MeasureError(f"the logic's checker did not compile: {build.stderr.strip()[-600:]}")
    run = subprocess.run([tool("vvp"), "-n", str(compiled), "+words=words.hex", f"+count={words.size}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "lane_checker.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise MeasureError(f"the logic's checker run failed: {(run.stderr or run.stdout).strip()[-600:]}")
    return parse_counts(run.stdout, words.size)


def parse_counts(text, count):
    """Later word and mismatch count of every pair, from the harness's lines."""
    later, mismatches, ended = [], [], False
    for line in text.splitlines():
        pair, end = PAIR.fullmatch(line.strip()), END.fullmatch(line.strip())
        if pair and not ended:
            later.append(int(pair.group(1)))
            mismatches.append(int(pair.group(3)))
        elif end and not ended and int(end.group(1)) == count:
            ended = True
        else:
            raise MeasureError(f"the logic's checker printed an unexpected line: {line.strip()[:120]!r}")
    if not ended:
        raise MeasureError("the logic's checker stopped before its last word")
    if not later or np.any(np.diff(later) != 2) or later[0] not in (0, 1) or later[-1] < count - 2:
        raise MeasureError(f"the logic's checker paired words {later[:4]}... of {count}, not every second word")
    return np.array(later), np.array(mismatches)
