import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ['litos_erramp', 'litos_trimdac', 'litos_upshift', 'litos_downshift']
SPACE = 10.0


def write(sheet, top, text, x, y):
    glyphs = db.TextGenerator.default_generator().text(text, sheet.dbu, 3.0)
    top.shapes(sheet.layer(250, 0)).insert(glyphs.moved(db.Vector(round(x / sheet.dbu), round(y / sheet.dbu))))


def main(folder, image):
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell('litos_amp_core')
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(os.path.join(folder, name + '.gds'))
        cell = sheet.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        caption = '%s, %.0f x %.0f um' % (name, box.width(), box.height())
        write(sheet, top, caption, x, -5.0)
        x += box.width() + SPACE

    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('text-visible', 'true')
    view.set_config('grid-visible', 'false')
    index = view.show_layout(sheet, False)
    view.active_cellview().cell = top
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.load_layer_props(kit)
    view.max_hier()
    write(sheet, top, 'make layout-plot', 0.0, -10.0)
    view.add_missing_layers()
    view.zoom_fit()
    view.zoom_fit()
    view.save_image(image, 1400, 560)
    return index


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
