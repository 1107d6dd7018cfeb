import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from almar.gmid import grid
from almar.gmid.sweep import SweepError, run


def build_tables(root="build/tables", jobs=None, tables=None, report=print):
    tables = tables or grid.all_tables()
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(tables)))
    failures = []
    started = time.monotonic()

    def one(entry):
        begun = time.monotonic()
        path = run(*entry, build=root)
        return path, time.monotonic() - begun

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, entry): entry for entry in tables}
        for future in as_completed(futures):
            device, process, temperature = futures[future]
            name = f"{device} {grid.table_name(process, temperature)}"
            try:
                path, seconds = future.result()
            except (SweepError, OSError) as error:
                failures.append(name)
                report(f"table {name}: FAILED, {error}")
                continue
            report(f"table {name}: {path} in {seconds:.1f} s")
    elapsed = time.monotonic() - started
    report(f"tables: {len(tables) - len(failures)} of {len(tables)} written in {elapsed:.1f} s with {jobs} at once")
    if failures:
        raise SweepError(f"{len(failures)} of {len(tables)} tables failed: {', '.join(failures)}")
    return elapsed
