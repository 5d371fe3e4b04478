import os
import sys

import klayout.db as db
import klayout.lay as lay

# the amplifier core on the first line, the blocks around it on the second
LINES = [['litos_erramp', 'litos_trimdac', 'litos_upshift', 'litos_downshift'],
         ['litos_bias', 'litos_divider']]
SPACE = 12.0
CAPTION = 5.0


def write(sheet, top, text, x, y):
    glyphs = db.TextGenerator.default_generator().text(text, sheet.dbu, CAPTION)
    top.shapes(sheet.layer(250, 0)).insert(glyphs.moved(db.Vector(round(x / sheet.dbu), round(y / sheet.dbu))))


def main(folder, image):
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell('litos_drawn')
    y = 0.0
    for line in LINES:
        x = 0.0
        height = 0.0
        for name in line:
            part = db.Layout()
            part.read(os.path.join(folder, name + '.gds'))
            cell = sheet.create_cell(name)
            cell.copy_tree(part.cell(name))
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.top)))
            caption = '%s, %.0f x %.0f um' % (name, box.width(), box.height())
            write(sheet, top, caption, x, y + 2.0)
            x += max(box.width(), CAPTION * 0.6 * len(caption)) + SPACE
            height = max(height, box.height())
        y -= height + 3 * SPACE
    write(sheet, top, 'make layout-plot', 0.0, y + 2 * SPACE)

    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('text-visible', 'true')
    view.set_config('grid-visible', 'false')
    index = view.show_layout(sheet, False)
    view.active_cellview().cell = top
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.load_layer_props(kit)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(image, 1400, round(1400 * box.height() / box.width()) + 40)
    return index


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
