import pathlib
import re
import shutil
import subprocess

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Settings of signoff's own runs, so the kit's models parse the same way.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SimulationFailed(RuntimeError):
    pass


def deck(title, root, header, netlist, parts, extra=()):
    """A deck with the corner's models and cells first, then the project's wrappers and body."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {pathlib.Path(root) / part}" for part in parts]
    lines += list(extra)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, folder, name, root):
    """Run one deck with ngspice in batch mode in `folder`; return its figures."""
    if shutil.which("ngspice") is None:
        raise SimulationFailed("ngspice is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "singular matrix" in line.lower()]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:5]) or f"ngspice exited with {done.returncode}"
        raise SimulationFailed(f"{name}: {reason} (log in {folder / (name + '.log')})")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationFailed(f"{name}: figure line {line.strip()!r} is not a number") from None
    return figures


def need(figures, names, run_name):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationFailed(f"{run_name}: no figure {', '.join(missing)} in the output")
    return [figures[name] for name in names]
