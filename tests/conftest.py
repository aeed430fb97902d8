# Shared test helpers


def pin_ports(cell, layer="met1", height=200):
    """Give each port of cell a pin, side by side along the bottom edge."""
    for k, net in enumerate(cell.ports):
        cell.pin(net, layer, k * 400, 0, k * 400 + 200, height)
    return cell
