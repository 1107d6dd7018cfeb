from pathlib import Path


def write_atomically(path, write):
    path = Path(path)
    if path.is_dir():
        raise IsADirectoryError(f"field output: {path} is a directory; give the path of the file to write")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        write(partial)
        partial.replace(path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return path
