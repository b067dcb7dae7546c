"""Noise bench figures."""

from kaolna import noise, opcheck
from kaolna.report import emit_many


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op_c3.txt")
    try:
        _, nf = noise.nf_from_folder(folder)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    emit_many("nf_db", nf)


if __name__ == "__main__":
    main()
