"""Print the post command of one bench of a signoff configuration (used by make standin)."""
import sys
import tomllib


def main(config, bench):
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry["name"] == bench:
            if "post" not in entry:
                sys.exit(f"bench {bench} in {config} has no post command")
            print(entry["post"])
            return
    sys.exit(f"no bench {bench} in {config}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: bench_post.py CONFIG BENCH")
    main(*sys.argv[1:])
