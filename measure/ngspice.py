# ----------------------------------------------------------------------------
# ngspice.py  run folder and batch runs for command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess

PDK_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class RunError(RuntimeError):
    pass


def signoff_environment():
    """Run folder, header and netlist that signoff hands a command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise RunError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return folder, header, netlist


def prepare(folder, header, netlist_text):
    """header.spice, cells.spice and .spiceinit in the run folder."""
    with open(header) as handle:
        header_text = handle.read()
    with open(os.path.join(folder, "header.spice"), "w") as out:
        out.write(header_text)
    with open(os.path.join(folder, "cells.spice"), "w") as out:
        out.write(netlist_text)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi '{PDK_MODELS}/osdi/{name}.osdi'" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(init) + "\n")


def command_deck(text, root):
    """A deck of the project for a command bench's run folder: the folder's
    header and cells included after the title line, and $ROOT inlined."""
    title, _, body = text.partition("\n")
    return expand(title + "\n.include header.spice\n.include cells.spice\n" + body, root)


def link_images(deck_text, folder):
    """deck_text with each d_cosim image reached through a link in folder.

    ngspice lowercases the path in sim_args, so an image under a folder with
    capital letters would not be found. Each image gets a lowercase link in
    the run folder, and the deck names the link.
    """
    images = []

    def relink(match):
        path = match.group(2)
        if path not in images:
            images.append(path)
        link = f"cosim{images.index(path)}.vvp"
        target = os.path.join(folder, link)
        if os.path.lexists(target):
            os.remove(target)
        os.symlink(os.path.abspath(path), target)
        return f'{match.group(1)}"./{link}"'

    return re.sub(r'(sim_args\s*=\s*\[\s*)"([^"]+)"', relink, deck_text, flags=re.IGNORECASE)


def start(deck_text, folder, name):
    """Batch ngspice on deck_text as NAME.sp in folder, in the background.

    Its output goes straight to NAME.log and NAME.err, not into a pipe that
    nobody reads until finish(). Two runs that write the same files
    (wrdata, rusage) need folders of their own.
    """
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(link_images(deck_text, folder))
    with open(os.path.join(folder, name + ".log"), "w") as out, \
            open(os.path.join(folder, name + ".err"), "w") as err:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out, stderr=err,
                                   env=dict(os.environ, ROOT=os.getcwd()))
    return process, folder, name


def finish(started):
    """Figure lines of a run from start(); NAME.log ends with its error output.

    A non-zero exit or an error line fails the run.
    """
    process, folder, name = started
    process.wait()
    log = os.path.join(folder, name + ".log")
    error_file = os.path.join(folder, name + ".err")
    with open(error_file) as handle:
        stderr = handle.read()
    os.remove(error_file)
    with open(log) as handle:
        stdout = handle.read()
    with open(log, "a") as handle:
        handle.write(stderr)
    if process.returncode != 0 or "error" in stderr.lower():
        raise RunError(f"ngspice failed on {name}.sp, see {log}")
    return figures(stdout)


def run(deck_text, folder, name):
    """Batch ngspice on deck_text as NAME.sp in folder; figure lines of its output."""
    return finish(start(deck_text, folder, name))


def figures(text):
    """The 'name = number' lines of a run's output, as a dict of floats."""
    found = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not name.isidentifier():
            continue
        try:
            found[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return found


def expand(text, root, depth=0):
    """Deck text with every '.include $ROOT/...' inlined and $ROOT replaced.

    Includes of the run folder's own files (header.spice, cells.spice) stay.
    """
    if depth > 8:
        raise RunError("includes nest deeper than 8")
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            path = os.path.join(root, fields[1][len("$ROOT/"):])
            with open(path) as handle:
                lines.append(expand(handle.read(), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines) + "\n"
