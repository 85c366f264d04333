"""Run the trim search on a simulated core: python3 -m trim CONFIG.toml"""

import argparse
import sys
from pathlib import Path

from .ngspice_session import SimulationError
from .procedure import trim_all
from .simulation import SimulationConfig, SimulationTester


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, help="TOML file of deck, sources, nodes and timing")
    parser.add_argument("--stage", type=int, action="append", help="TDC stage(s) to trim on (default 4)")
    parser.add_argument("--log", type=Path, help="write the ngspice output here")
    args = parser.parse_args(argv)

    log = open(args.log, "w") if args.log else None
    try:
        config = SimulationConfig.load(args.config)
        tester = SimulationTester(config, root=Path.cwd(), log=log)
        result = trim_all(tester, tdc_stages=tuple(args.stage or (4,)))
        print(f"trim_runs = {tester.session.runs}")
    except (SimulationError, ValueError, OSError, TypeError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    finally:
        if log:
            log.close()
    return 0 if result else 1


if __name__ == "__main__":
    sys.exit(main())
