"""Routing and timing figures of the control after the stock OpenROAD flow."""

import json
import os
import sys

from analysis import sta

ROUTE_METRICS = os.path.join(sta.FLOW_LOGS, "5_2_route.json")

# Detailed routing's DRC count after its last iteration, plus the nets that the
# antenna check after detailed routing still finds in violation.
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise sta.StaError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise sta.StaError("route metrics are not a table")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise sta.StaError(f"route metric {key} is {value!r}, not a count")
        total += value
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(sta.ROOT, "build", "sta"))
    sta.build_flow()
    try:
        with open(ROUTE_METRICS) as handle:
            violations = route_violations(handle.read())
    except OSError as error:
        raise sta.StaError(f"cannot read {ROUTE_METRICS}: {error.strerror}") from error

    sections, setup, hold = sta.timing(folder)
    for name, endpoint in (("setup", setup), ("hold", hold)):
        print(f"worst {name}: {endpoint.scene} corner, group {endpoint.group}, {endpoint.name}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup.slack_ns:.4g}")
    print(f"hold_slack_ns = {hold.slack_ns:.4g}")
    for (scene, check), endpoints in sorted(sections.items()):
        print(f"{check}_endpoints_{scene} = {len(endpoints)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sta.StaError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
