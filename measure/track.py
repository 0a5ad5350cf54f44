import datafile
import spectrum


def main():
    parser = datafile.ArgumentParser("HD3 of both buffer outputs in track")
    parser.add_argument("--freq", type=datafile.number, required=True, help="input frequency, Hz")
    parser.add_argument("--start", type=datafile.number, required=True, help="window start, s")
    parser.add_argument("--cycles", type=int, default=4, help="signal periods in the window")
    args = parser.parse_args()

    data = datafile.read("track.txt", ["outp", "outn"], args.dir)
    figures = {}
    for side in ("p", "n"):
        result = spectrum.waveform_spectrum(
            data["time"], data[f"out{side}"], args.start, args.cycles, args.freq)
        figures[f"hd3_{side}_dbc"] = result.harmonic_dbc(3)
    figures["hd3_dbc"] = max(figures["hd3_p_dbc"], figures["hd3_n_dbc"])
    datafile.report(figures)


if __name__ == "__main__":
    datafile.run(main)
