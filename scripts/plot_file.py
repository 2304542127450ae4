import io

from PIL import Image
from PIL.PngImagePlugin import PngInfo

COLOURS = 128


def save(figure, output, note):
    """Write the figure at 100 dpi with a palette of COLOURS, which keeps a datasheet plot well
    under 100 kB, and with note as the PNG's description."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    info = PngInfo()
    info.add_text("Description", note)
    image.save(output, optimize=True, pnginfo=info)
