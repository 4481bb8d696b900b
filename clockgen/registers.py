#-------------------------------------------------------------------------------
# registers.py  Register words of pll_ctrl and their d_source file
#-------------------------------------------------------------------------------
ADDRESS = {"CTRL": 0, "FREQ": 1, "PRESET": 3, "GAIN": 4}
CTRL_ENABLE, CTRL_OPEN_LOOP, CTRL_GAIN_OVERRIDE = 1, 4, 8
IDLE = None     # address of a pause: the word is its count of reference edges


def _field(name, value, bits):
    if int(value) != value or not 0 <= value < 2 ** bits:
        raise ValueError(f"{name} = {value} does not fit {bits} bits")
    return int(value)


def writes(band, fine, kp_code, ki_select, s, sel, pause=0):
    """Register words in order; the CTRL word closes the loop.

    FREQ comes after the loop has closed, so that the loop closes two cycles
    sooner; its reset value already holds S for N = 15, and the post-divider
    change that it makes is glitch-free and outside the loop. A pause of
    that many reference edges before CTRL lets the DCO run at the preset
    while the loop is still open.
    """
    band, fine = _field("band", band, 5), _field("fine", fine, 8)
    kp_code, ki_select = _field("kp_code", kp_code, 13), _field("ki_select", ki_select, 1)
    s, sel = _field("s", s, 2), _field("sel", sel, 2)
    pause = _field("pause", pause, 12)
    return [(ADDRESS["PRESET"], band << 8 | fine),
            (ADDRESS["GAIN"], ki_select << 13 | kp_code)] \
        + ([(IDLE, pause)] if pause else []) \
        + [(ADDRESS["CTRL"], CTRL_ENABLE | CTRL_GAIN_OVERRIDE),
           (ADDRESS["FREQ"], sel << 2 | s)]


def edges_of(entry):
    """Reference edges that one entry of a write list takes."""
    addr, word = entry
    return _field("pause", word, 12) if addr is IDLE else 2


def closing_edge(words):
    """Index of the reference edge that takes the high byte of the CTRL write."""
    order = [addr for addr, _ in words]
    position = order.index(ADDRESS["CTRL"])
    return sum(edges_of(entry) for entry in words[:position]) + 1


def cfg_text(t_ref, words, period):
    """d_source vectors: rst_n, we, high, data[7:0], addr[3:0].

    Reset is pulsed at the start. Each word is written a byte at a time, low
    byte first, one byte for each reference edge from t_ref on; every vector
    changes half a period before the edge that takes it. A pause holds the
    write enable low for its count of edges.
    """
    def line(time, rst_n, we, high, data, addr):
        bits = [rst_n, we, high] + [data >> k & 1 for k in range(7, -1, -1)] + [addr >> k & 1 for k in range(3, -1, -1)]
        return f"{time * 1e9:.4f}n " + " ".join(f"{bit}s" for bit in bits)

    for addr, word in words:
        if addr is IDLE:
            edges_of((addr, word))
        else:
            _field("address", addr, 4)
            _field("word", word, 16)
    rows = [line(0.0, 1, 0, 0, 0, 0), line(0.1e-9, 0, 0, 0, 0, 0), line(2e-9, 1, 0, 0, 0, 0)]
    edge = 0
    for addr, word in words:
        if addr is IDLE:
            rows.append(line(t_ref + edge * period - period / 2, 1, 0, 0, 0, 0))
            edge += word
            continue
        for high, data in ((0, word & 0xFF), (1, word >> 8)):
            rows.append(line(t_ref + edge * period - period / 2, 1, 1, high, data, addr))
            edge += 1
    rows.append(line(t_ref + edge * period - period / 2, 1, 0, 0, 0, 0))
    return "\n".join(rows) + "\n"
