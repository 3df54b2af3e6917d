"""Renders an SVG file to a PNG of a given width through the system's librsvg and cairo."""

import ctypes
import sys


class Rectangle(ctypes.Structure):
    _fields_ = [("x", ctypes.c_double), ("y", ctypes.c_double), ("width", ctypes.c_double), ("height", ctypes.c_double)]


def render(source, target, width):
    rsvg = ctypes.CDLL("librsvg-2.so.2")
    cairo = ctypes.CDLL("libcairo.so.2")
    rsvg.rsvg_handle_new_from_file.restype = ctypes.c_void_p
    rsvg.rsvg_handle_new_from_file.argtypes = [ctypes.c_char_p, ctypes.c_void_p]
    rsvg.rsvg_handle_get_intrinsic_size_in_pixels.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_double)]
    rsvg.rsvg_handle_render_document.argtypes = [ctypes.c_void_p, ctypes.c_void_p, ctypes.POINTER(Rectangle), ctypes.c_void_p]
    cairo.cairo_image_surface_create.restype = ctypes.c_void_p
    cairo.cairo_create.restype = ctypes.c_void_p
    cairo.cairo_create.argtypes = [ctypes.c_void_p]
    cairo.cairo_set_source_rgb.argtypes = [ctypes.c_void_p, ctypes.c_double, ctypes.c_double, ctypes.c_double]
    cairo.cairo_paint.argtypes = [ctypes.c_void_p]
    cairo.cairo_surface_write_to_png.argtypes = [ctypes.c_void_p, ctypes.c_char_p]
    cairo.cairo_surface_write_to_png.restype = ctypes.c_int

    handle = rsvg.rsvg_handle_new_from_file(source.encode(), None)
    if not handle:
        raise SystemExit(f"cannot read {source}")
    natural_width, natural_height = ctypes.c_double(), ctypes.c_double()
    if not rsvg.rsvg_handle_get_intrinsic_size_in_pixels(handle, ctypes.byref(natural_width), ctypes.byref(natural_height)):
        raise SystemExit(f"{source} has no size in pixels")
    height = int(round(width * natural_height.value / natural_width.value))
    surface = cairo.cairo_image_surface_create(1, width, height)
    context = cairo.cairo_create(surface)
    cairo.cairo_set_source_rgb(context, 1.0, 1.0, 1.0)
    cairo.cairo_paint(context)
    viewport = Rectangle(0, 0, width, height)
    if not rsvg.rsvg_handle_render_document(handle, context, ctypes.byref(viewport), None):
        raise SystemExit(f"cannot render {source}")
    if cairo.cairo_surface_write_to_png(surface, target.encode()) != 0:
        raise SystemExit(f"cannot write {target}")


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]))
