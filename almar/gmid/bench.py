import os
import random
import shutil
import time
from datetime import date
from pathlib import Path

from almar.gmid import grid
from almar.gmid.build import build_tables
from almar.gmid.lookup import lookup, open_table

LOOKUPS = 2000


def bench(root="build/bench", jobs=None, report=print):
    jobs = jobs or os.cpu_count() or 1
    shutil.rmtree(root, ignore_errors=True)
    first = grid.all_tables()[:1]
    one = build_tables(root, 1, first, report=lambda line: None)
    every = build_tables(root, jobs, report=lambda line: None)
    size = sum(path.stat().st_size for path in Path(root).rglob("*") if path.is_file())

    table = open_table(grid.DEVICES[first[0][0]]["model"], first[0][1], first[0][2], root)
    chooser = random.Random(grid.SEED)
    requests = [(chooser.choice(grid.WIDTHS_UM), chooser.uniform(0.5, 8.0), chooser.uniform(0.1, 3.63),
                 chooser.uniform(0.0, 1.2), chooser.uniform(0.8, 2.5)) for _ in range(LOOKUPS)]
    begun = time.perf_counter()
    for width, length, vds, vsb, vgs in requests:
        lookup(table, length, vds, vsb, w=width, vgs=vgs)
    rate = LOOKUPS / (time.perf_counter() - begun)

    # the timed tables would double the build, so they go once measured
    shutil.rmtree(root, ignore_errors=True)

    report(f"bench-tables on {date.today().isoformat()}, {os.cpu_count()} cores, {jobs} tables at once")
    report(f"one table alone: {one:.1f} s")
    report(f"all {len(grid.all_tables())} tables: {every:.1f} s, {size / 1e6:.0f} MB")
    report(f"lookups with the V_GS key: {rate:.0f} per second")
    return one, every, rate
