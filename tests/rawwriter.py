import numpy


def write_raw(path, columns, ascii=False, plotname="Transient Analysis"):
    names = list(columns)
    data = numpy.column_stack([numpy.asarray(columns[name], dtype=float) for name in names])
    lines = [
        "Title: synthetic test record",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]

    if ascii:
        lines.append("Values:")
        for index, row in enumerate(data):
            lines.append(f" {index}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        path.write_text("\n".join(lines) + "\n")
    else:
        lines.append("Binary:")
        path.write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())
    return path
