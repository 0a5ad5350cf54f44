import datafile


def main():
    parser = datafile.ArgumentParser("SFDR of the real-number model against the transistors",
                                     data=False)
    parser.add_argument("--model-sfdr", type=datafile.number, required=True, help="dB")
    parser.add_argument("--transistor-sfdr", type=datafile.number, required=True, help="dB")
    args = parser.parse_args()

    datafile.report({
        "model_sfdr_db": args.model_sfdr,
        "transistor_sfdr_db": args.transistor_sfdr,
        "sfdr_error_db": abs(args.model_sfdr - args.transistor_sfdr),
    })


if __name__ == "__main__":
    datafile.run(main)
