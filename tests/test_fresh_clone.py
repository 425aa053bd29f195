# Fresh clone build steps
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Build steps in a dry run, each a set of commands that must all come before the simulation
STEPS = {
    "draw": [r"-m layout\.column\b"],
    "controller": [r"\bflow_ctrl\.py\b.*--work build/\S+ --final build/ctrl/ctrl_final\.v\b",
                   r"ctrl_spice\.py\b.*--netlist build/ctrl/ctrl_final\.v\b.*--out build/ctrl/ctrl\.sp\b"],
    "tables": [r"-m maysram16\.tables\b"],
}

# Targets that must be found to simulate, with some of the steps that each must show
KNOWN = {
    "macro": {"draw", "controller"},
    "inverse": {"draw", "controller"},
    "snm": {"draw"},
    "waves": {"draw"},
    "column": {"draw"},
    "model": {"draw", "extract column", "extract bitcell"},
    "crossings": {"draw", "controller", "extract column"},
    "cross.access.ss_cold": {"draw", "controller"},
    "cross.wire_low.ss_cold": {"draw", "controller", "extract column"},
    "size": {"tables"},
    "test": {"draw", "controller", "tables"},
}


def copy_tree(folder):
    """The working tree's tracked and new files, uncommitted edits included, with no build/."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in filter(None, listed.split("\0")):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    assert (folder / "Makefile").is_file(), "the copy holds no Makefile"
    assert not (folder / "build").exists(), "the copy holds a build folder"
    return folder


def clean_environment(home):
    """The caller's environment with an empty HOME and none of a parent make's flags."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    home.mkdir(exist_ok=True)
    environment["HOME"] = str(home)
    return environment


def make_targets(tree, environment):
    """Every target of the Makefile's rule database."""
    database = subprocess.run(["make", "-pRrq", ":"], cwd=tree, env=environment,
                              capture_output=True, text=True, timeout=60).stdout
    targets = []
    previous = ""
    for line in database.split("\n"):
        match = re.match(r"([^#\s.%][^\s:=%]*):(?:\s|$)", line)
        if match and previous != "# Not a target:":
            targets.append(match[1])
        previous = line
    return sorted(set(targets))


def dry_run(tree, environment, target):
    """The commands that make -n prints, backslash-continued lines joined."""
    done = subprocess.run(["make", "-n", target], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"make -n {target} failed:\n{done.stderr}"
    return done.stdout.replace("\\\n", " ").strip().split("\n")


def config_benches(tree, config):
    """Bench name to deck of a signoff configuration, its included files read too."""
    data = tomllib.loads((tree / config).read_text())
    benches = {bench["name"]: bench.get("deck") for bench in data.get("bench", [])}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        benches.update(config_benches(tree, path))
    return benches


def whole_macro(tree, config, names=None):
    """Whether the named benches of a configuration, or any of them, include the top level."""
    path = tree / config
    if not path.is_file():
        return False
    for name, deck in config_benches(tree, config).items():
        if deck and (names is None or name in names):
            text = (tree / deck).read_text()
            if re.search(r"(?im)^\.include\s+\S*cells/maysram16\.sp\b", text):
                return True
    return False


def needs(tree, command):
    """Build steps that one command's simulation needs."""
    found = set()
    for match in re.finditer(r"\bsignoff sim (\S+)((?: [^-\s]\S*)*)", command):
        found.add("draw")
        if whole_macro(tree, match[1], set(match[2].strip('" ').split())):
            found.add("controller")
    if re.search(r"\bsignoff run\b", command):
        found.add("draw")
        configs = re.findall(r"\S+\.toml\b", command)
        if any(whole_macro(tree, config) for config in configs):
            found.add("controller")
    if re.search(r"-m maysram16\.model\b", command) and "--signoff" not in command:
        found |= {"draw", "extract column", "extract bitcell"}
    if not re.search(r"\bsignoff extract\b", command):
        found |= {f"extract {cell}" for cell in re.findall(r"build/extracted/(\w+)\.spice", command)}
    if re.search(r"-m maysram16\.size\b", command):
        found.add("tables")
    return found


def step_patterns(step):
    if step.startswith("extract "):
        return [rf"\bsignoff extract \S+.*\b{step.split()[1]}\b"]
    return STEPS[step]


def test_every_simulating_target_builds_its_inputs(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    environment = clean_environment(tmp_path / "home")
    targets = make_targets(tree, environment)
    print(f"fresh tree: {len(targets)} make targets")
    assert set(KNOWN) <= set(targets), f"targets missing from the Makefile: {sorted(set(KNOWN) - set(targets))}"

    # Dry-run every target and check the steps ahead of each simulation
    problems = []
    shown = {}
    for target in targets:
        commands = dry_run(tree, environment, target)
        steps = set()
        for index, command in enumerate(commands):
            for step in sorted(needs(tree, command)):
                steps.add(step)
                earlier = commands[:index]
                for pattern in step_patterns(step):
                    if not any(re.search(pattern, line) for line in earlier):
                        problems.append(f"make {target}: '{command[:80]}' runs with no step {step}"
                                        f" ({pattern}) before it")
        if steps:
            shown[target] = steps
            print(f"fresh tree: make -n {target} needs {', '.join(sorted(steps))}")

    # Check the inference against the known targets
    for target, steps in KNOWN.items():
        if not steps <= shown.get(target, set()):
            problems.append(f"make {target}: expected steps {sorted(steps)}, inferred {sorted(shown.get(target, []))}")
    assert not problems, "\n".join(problems)
    assert not (tree / "build").exists(), "a dry run wrote build/"


def run_model(tree, environment, *arguments):
    done = subprocess.run([sys.executable, "-m", "maysram16.model", *arguments], cwd=tree,
                          env=environment, capture_output=True, text=True, timeout=1200)
    return done.returncode, done.stdout + done.stderr


def test_model_stops_on_an_empty_extraction_folder(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    environment = clean_environment(tmp_path / "home")
    empty = tmp_path / "empty"
    empty.mkdir()
    print("fresh tree: model on an empty --extracted folder")
    code, log = run_model(tree, environment, "--corner", "tt", "--extracted", str(empty),
                          "--work", str(tmp_path / "run"))
    assert code != 0, log
    assert "no extraction" in log, log
    assert not (tree / "build").exists(), "the model built an extraction that it was not asked for"


def test_model_stops_when_the_extraction_cannot_be_built(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    environment = clean_environment(tmp_path / "home")

    # Break the layout script of the copy, so that make extract fails at the drawing
    (tree / "layout" / "column.py").write_text("raise SystemExit('layout broken for the test')\n")
    print("fresh tree: model with a layout that cannot be drawn")
    code, log = run_model(tree, environment, "--corner", "tt", "--work", str(tmp_path / "run"))
    assert code != 0, log
    assert "make extract failed" in log, log
    assert "simulating" not in log, log


# Real run: draws, extracts and simulates the model's four block runs at tt, about a minute

def test_model_run_from_an_empty_build(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    environment = clean_environment(tmp_path / "home")
    print("fresh tree: model at tt from an empty build folder")
    code, log = run_model(tree, environment, "--corner", "tt", "--work", str(tmp_path / "run"))
    print(log)
    assert code == 0, log

    # Check that it drew and extracted the blocks, then simulated the extraction
    assert "running make extract" in log
    assert re.search(r"-m layout\.column\b", log), log
    for name in ("column", "bitcell"):
        assert (tree / "build" / "extracted" / f"{name}.spice").is_file()
        assert str(tree / "build" / "extracted" / f"{name}.spice") in log
    assert "extracted netlists" in log and "schematic netlists" not in log

    # The extracted column gives about 20 fF at tt and the schematic about 11 fF
    c_eff = float(re.search(r"C_eff, charge / swing\s+(\S+) fF", log)[1])
    assert c_eff > 15, f"C_eff {c_eff} fF is the schematic's, not the extraction's"
    error = float(re.search(r"(?m)^split_error_pct = (\S+)$", log)[1])
    assert error <= 15, f"split error {error}% at tt is over the 15% of model_split"
