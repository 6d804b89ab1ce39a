GRID_UM = 0.005


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6
