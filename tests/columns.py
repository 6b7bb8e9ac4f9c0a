"""Column files as the benches' wrdata writes them, for the tests."""


def write_columns(path, *columns):
    with open(path, "w") as out:
        for row in zip(*columns):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path
