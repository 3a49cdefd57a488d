import pytest

from bandspread.layout import cells, picture


def test_picture_takes_the_layout_aspect(tmp_path):
    import klayout.db as db
    gds = cells.build("sky130", "delay_stage", tmp_path)
    png = picture.draw("sky130", gds, tmp_path / "stage.png", width=400)
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert width == 400 and abs(height / width - box.height() / box.width()) < 0.05


def test_picture_refuses_a_missing_layout(tmp_path):
    with pytest.raises(picture.PictureError, match="no layout"):
        picture.draw("sky130", tmp_path / "missing.gds", tmp_path / "out.png")


def test_picture_refuses_an_unknown_kit(tmp_path):
    with pytest.raises(picture.PictureError, match="no layer colours for kit 'nokit'"):
        picture.draw("nokit", tmp_path / "missing.gds", tmp_path / "out.png")


def test_picture_needs_the_kit_root(tmp_path, monkeypatch):
    gds = cells.build("sky130", "delay_stage", tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(picture.PictureError, match="PDK_ROOT is not set"):
        picture.draw("sky130", gds, tmp_path / "out.png")


def test_picture_refuses_a_garbled_layout(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("garbage\n")
    with pytest.raises(picture.PictureError, match="garbled.gds is not a readable layout"):
        picture.draw("sky130", garbled, tmp_path / "out.png")


def test_picture_refuses_a_layout_without_a_top_cell(tmp_path):
    import klayout.db as db
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    with pytest.raises(picture.PictureError, match="empty.gds has 0 top cells"):
        picture.draw("sky130", empty, tmp_path / "out.png")


@pytest.mark.parametrize("content, message", [(None, "no layout file"), ("garbage\n", "is not a readable layout")])
def test_picture_command_ends_in_one_line(tmp_path, capsys, content, message):
    gds = tmp_path / "line.gds"
    if content is not None:
        gds.write_text(content)
    assert picture.main(["--kit", "sky130", str(gds), str(tmp_path / "out.png")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and captured.err.startswith("bandspread.layout.picture: ")
    assert f"{gds} {message}" in captured.err or f"{message} {gds}" in captured.err
    assert not (tmp_path / "out.png").exists()
