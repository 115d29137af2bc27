"""Core layout picture"""

import sys

import klayout.lay as lay

WIDTH = 760
HEIGHT = 800


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py CORE.gds OUT.png")
    print(f"layout_picture: drawing {sys.argv[1]}", flush=True)
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], WIDTH, HEIGHT)
    print(f"layout_picture: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
