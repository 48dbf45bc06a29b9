import os
import subprocess


class SpiceError(Exception):
    pass


def environment(name):
    """A setting that signoff gives a bench; unset or empty fails."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def write_deck(folder, name, text, includes):
    """Writes the deck text to folder/name once every file that it includes exists."""
    for path in includes:
        if not os.path.isfile(path):
            raise SpiceError(f"{path} is missing")
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    return path


def run(folder, deck, log_name):
    """ngspice -b on the deck in its folder; its output goes to log_name there and is returned."""
    path = os.path.join(folder, log_name)
    with open(path, "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(path, encoding="utf-8", errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {log_name}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise SpiceError(f"ngspice: {line.strip()}")
    return text
