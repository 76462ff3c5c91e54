# Whole lines from parallel runs

import re
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girth.spice import say  # noqa: E402


def test_lines_from_threads_stay_whole(capsys):
    def talk(k):
        for i in range(300):
            say(f"figure_{k}_{i} = {i}.5")

    threads = [threading.Thread(target=talk, args=(k,)) for k in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8 * 300
    assert all(re.fullmatch(r"figure_\d_(\d+) = \1\.5", line) for line in lines)
