# ----------------------------------------------------------------------------
# test_power_blocks.py    split analog top of the block power bench
# ----------------------------------------------------------------------------
import pytest

from benches import loop_deck, power_blocks
from benches.power_blocks import Instance, TopError, read_cell, split_top

TOP_TEXT = power_blocks.TOP.read_text()


def instances(body):
    return [entry for entry in body if isinstance(entry, Instance)]


def is_supply(node):
    return node.lower() == power_blocks.SUPPLY_PORT.lower()


# ------------------------------------------------------------ split top ----

def test_every_instance_once_with_its_own_supply():
    ports, body = read_cell(TOP_TEXT)
    split = split_top(TOP_TEXT)
    split_ports, split_body = read_cell(split.text, power_blocks.SPLIT_CELL)

    before, after = instances(body), instances(split_body)
    assert [entry.name for entry in after] == [entry.name for entry in before]
    assert len({entry.name.lower() for entry in after}) == len(after)

    # Each instance on the supply has its own node; the rest is as written
    for old, new in zip(before, after):
        assert (new.cell, new.params) == (old.cell, old.params)
        assert len(new.nodes) == len(old.nodes)
        if any(is_supply(node) for node in old.nodes):
            own = split.supplies[old.name]
            assert new.nodes == [own if is_supply(node) else node for node in old.nodes]
        else:
            assert old.name not in split.supplies
            assert new.nodes == old.nodes
    assert len(set(split.supplies.values())) == len(split.supplies)

    assert split_ports == split.ports
    assert split_ports == [port for port in ports if not is_supply(port)] + list(split.supplies.values())
    assert not any(is_supply(node) for entry in after for node in entry.nodes)


def test_comments_and_order_kept():
    _, body = read_cell(TOP_TEXT)
    _, split_body = read_cell(split_top(TOP_TEXT).text, power_blocks.SPLIT_CELL)
    kinds = [entry if isinstance(entry, str) else entry.name for entry in body]
    assert kinds == [entry if isinstance(entry, str) else entry.name for entry in split_body]


def test_pin_dummy_nmos_stays_off_the_supplies():
    split = split_top(TOP_TEXT)
    assert "XCKP" in split.supplies and "XCKN" not in split.supplies


def test_top_change_flows_through():
    text = TOP_TEXT.replace("Xout_buf dqs_delayed DQS_DLY VDD VSS out_buf",
                            "Xout_buf dqs_delayed DQS_DLY VDD VSS out_buf\n"
                            "Xout_buf2 dqs_delayed dly2 VDD VSS out_buf")
    split = split_top(text)
    assert split.supplies["Xout_buf2"] == "vdd_out_buf2"
    assert split.ports[-1] == "vdd_out_buf2"


# -------------------------------------------------------------- garbled ----

def garble(old, new):
    assert old in TOP_TEXT
    return TOP_TEXT.replace(old, new)


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "0 definitions of .subckt dll_analog"),
    (garble(".subckt dll_analog", ".subckt dll_analogue"), "0 definitions of .subckt dll_analog"),
    (garble(".ends dll_analog", ""), "has no .ends"),
    (garble("Xdiv8    ck_early RST_N CLK_UPD VDD VSS div8", "Xdiv8"), "Xdiv8 has no nodes or no cell"),
    (garble("Xdiv8    ck_early RST_N CLK_UPD VDD VSS div8", "Xdiv8 div8"), "Xdiv8 has no nodes or no cell"),
    (garble("restore_width=1\nXrx_ckb", "restore_width=1 VDD\nXrx_ckb"),
     "Xrx_ck has a node or cell after its parameters"),
    (garble("Xload_s   dqs_delayed VDD VSS bus_load", "Xload_mo dqs_delayed VDD VSS bus_load"),
     "instances named more than once in dll_analog: xload_mo"),
    (garble("Xload_s   dqs_delayed VDD VSS bus_load", "Rload_s dqs_delayed VSS 1k"),
     "'Rload_s' is not a subcircuit instance"),
    (garble("Xload_s   dqs_delayed VDD VSS bus_load", "Xload_s   dqs_delayed vdd_load_mo VSS bus_load"),
     "supply node vdd_load_mo of Xload_mo is already a node"),
    (garble("DQS_DLY VDD VSS\n", "DQS_DLY VSS\n"), "has no single port VDD"),
])
def test_garbled_top_fails(text, message):
    with pytest.raises(TopError, match=message.replace("(", r"\(").replace(".", r"\.")):
        split_top(text)


def test_unknown_port_fails():
    text = garble("DQS_DLY VDD VSS\n", "DQS_DLY TEST_OUT VDD VSS\n")
    split = split_top(text)
    with pytest.raises(TopError, match="port TEST_OUT of dll_analog has no node"):
        [power_blocks.port_node(port, split.supplies) for port in split.ports]


# ----------------------------------------------------------------- deck ----

def test_codes_at_the_lock_position():
    split = split_top(TOP_TEXT)
    node = {port: power_blocks.port_node(port, split.supplies) for port in split.ports}
    for copy in "ABS":
        high = [port for port in node if port.startswith((f"SEL_{copy}", f"FINE_{copy}"))
                and node[port] == "code_high"]
        assert sorted(high) == [f"FINE_{copy}0", f"SEL_{copy}3"]
    assert [node[f"TRIM_{copy}{bit}"] for copy in "MS" for bit in (0, 1)] == ["code_high", "vss"] * 2


def test_one_ammeter_a_supply(tmp_path):
    corner = power_blocks.standalone_corner("tt", tmp_path)
    split = split_top(TOP_TEXT)
    plan = power_blocks.schedule()
    deck = power_blocks.deck(corner, split, plan, power_blocks.power_window(plan)).text()
    for name, node in split.supplies.items():
        assert deck.count(f"{power_blocks.ammeter(name)} vdd_core {node} 0") == 1
        assert f"avg i({power_blocks.ammeter(name)})" in deck
    assert "set num_threads=1" in deck


def test_window_is_whole_periods_inside_the_read():
    plan = power_blocks.schedule()
    start, stop = power_blocks.power_window(plan)
    period = plan.ck_period_written_ps
    assert (stop - start) / period == pytest.approx(power_blocks.WINDOW_CYCLES)
    cycles = (start - loop_deck.CK_DELAY_PS) / period
    assert cycles == pytest.approx(round(cycles))
    assert start >= plan.reads_start_ps + power_blocks.SETTLE_CYCLES * period - 1e-6


def test_only_the_corner_of_the_held_lock_is_taken():
    with pytest.raises(SystemExit):
        power_blocks.main(["--corner", "ss"])

