"""The tree that a signoff run judged, for the documents that quote the run.

signoff's report.json names the run's verdict and the hashes of its inputs,
not the commit.  `make signoff` therefore calls `start` before the run and
`finish` after it: the commit and the uncommitted changes at the start go
into tree.json in the run's folder, with the hash of the report it belongs
to.  signoff empties that folder at every run, so a run made another way has
no record, and the datasheets and the reference report refuse it.
"""
import datetime
import hashlib
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "lark"
RECORD = "tree.json"
SIGNED = ("PASS", "OPEN")


class RunError(RuntimeError):
    pass


def _start_file(run: Path) -> Path:
    return run.parent / f"{run.name}.start.json"


def _git(root: Path, *args) -> subprocess.CompletedProcess:
    return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)


def tree_now(root: Path = ROOT) -> dict:
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        head = _git(root, "rev-parse", "HEAD")
        status = _git(root, "status", "--porcelain")
    except OSError as exc:
        return {"started": now, "commit": None, "reason": f"git did not run: {exc}"}
    if head.returncode != 0 or status.returncode != 0:
        return {"started": now, "commit": None,
                "reason": f"git could not name the tree: {(head.stderr or status.stderr).strip()}"}
    return {"started": now, "commit": head.stdout.strip(),
            "changed": [line[3:] for line in status.stdout.splitlines() if line.strip()]}


def start(run: Path = RUN, root: Path = ROOT) -> None:
    path = _start_file(run)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(tree_now(root), indent=1) + "\n")


def _sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def finish(run: Path = RUN) -> None:
    begun, report = _start_file(run), run / "report.json"
    if not begun.is_file():
        raise RunError(f"{begun} is missing: `start` was not called before the run")
    if not report.is_file():
        raise RunError(f"{report} is missing: the run wrote no report")
    record = json.loads(begun.read_text())
    record["report_sha256"] = _sha256(report)
    (run / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    begun.unlink()


def report(run: Path = RUN) -> dict:
    """report.json of a whole run that signoff passed or left open."""
    path = run / "report.json"
    if not path.is_file():
        raise RunError(f"{path} is missing: run `make` first")
    try:
        rep = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise RunError(f"{path} is not JSON: {exc}") from None
    fault = unsigned(rep if isinstance(rep, dict) else {})
    if fault:
        raise RunError(f"{path}: {fault}")
    return rep


def unsigned(rep: dict) -> str | None:
    """Why the run's figures may not be quoted, or None for a whole run
    that signoff passed or left open."""
    verdict = rep.get("verdict")
    if verdict == "PARTIAL":
        return "the run was partial (--only): run the whole configuration"
    if verdict not in SIGNED:
        return f"the run's verdict is {verdict}: only a run that signoff passed or left open is quoted"
    return None


def tree(run: Path = RUN) -> dict:
    """The record of the run's tree, checked against the report it belongs to."""
    path = run / RECORD
    if not path.is_file():
        raise RunError(f"{path} is missing: the run's tree is known only for a run made by `make signoff`")
    try:
        record = json.loads(path.read_text())
        commit, started, sha = record["commit"], record["started"], record["report_sha256"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise RunError(f"{path} is garbled: {exc}") from None
    if commit is None:
        raise RunError(f"{path}: the run's tree is unknown: {record.get('reason', 'no reason given')}")
    if not (run / "report.json").is_file() or _sha256(run / "report.json") != sha:
        raise RunError(f"{path} belongs to another run than {run / 'report.json'}")
    return {"commit": commit, "started": started, "changed": record.get("changed", [])}


def describe(record: dict) -> str:
    state = "with uncommitted changes" if record["changed"] else "a clean tree"
    return f"`{record['commit'][:7]}`, {state}"


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2) or args[0] not in ("start", "finish"):
        print("usage: python -m lark_prescaler.runrecord start|finish [CONFIGURATION]", file=sys.stderr)
        return 2
    run = RUN.parent / args[1] if len(args) == 2 else RUN
    try:
        (start if args[0] == "start" else finish)(run)
    except (RunError, OSError, json.JSONDecodeError) as exc:
        print(f"runrecord: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
