"""Noise bench figures."""

from kaolna import noise, opcheck
from kaolna.report import emit_many


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op.txt")
    try:
        code = noise.code_of_run(folder)
        _, nf = noise.nf_from_folder(folder)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    print(f"noise at code {code}", flush=True)
    emit_many("nf_db", nf)


if __name__ == "__main__":
    main()
