"""Prints the verdict, checked items and figures of the latest sign-off run of each configuration."""

import argparse
import json
import os
import string
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PASSING = ("PASS", "OPEN")


def run_name(config):
    """The configuration's name, which names its folder under build/signoff."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    name = settings.get("name", os.path.splitext(os.path.basename(config))[0])
    return string.Template(name).safe_substitute(settings.get("vars", {}))


def shown(value):
    return f"{value:.5g}" if isinstance(value, (int, float)) else str(value)


def summarize(config, root=ROOT):
    """Lines for one configuration, and whether its run passed."""
    name = run_name(os.path.join(root, config))
    path = os.path.join(root, "build", "signoff", name, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        return [f"{name}: no readable report ({error})"], False

    verdict = report.get("verdict", "none")
    lines = [f"{name}: SIGNOFF {verdict} ({config})"]
    for check, result in report.get("checks", {}).items():
        for item in result.get("items", []):
            lines.append(f"  {check:<7} {item.get('status', ''):<5} {item.get('name', ''):<22} {item.get('text', '')}")
    figures = " ".join(f"{key}={shown(value)}" for key, value in sorted(report.get("figures", {}).items()))
    lines.append(f"  figures {figures or 'none'}")
    return lines, verdict in PASSING


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="*", help="signoff/NAME.toml")
    args = parser.parse_args(argv)
    if not args.configs:
        print("summary: no configuration given", file=sys.stderr)
        return 1

    passed = True
    for config in args.configs:
        lines, ok = summarize(config)
        print("\n".join(lines))
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
