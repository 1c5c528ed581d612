# ----------------------------------------------------------------------------------------------
# zu_slice.rb: draw one slice from its stick
# ----------------------------------------------------------------------------------------------

require 'json'

LAYERS = {
  activ:     [1, 0],
  gatpoly:   [5, 0],
  cont:      [6, 0],
  metal1:    [8, 0],
  m1pin:     [8, 2],
  m1text:    [8, 25],
  psd:       [14, 0],
  nwell:     [31, 0],
  boundary:  [189, 0],
}

# ----------------------------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------------------------

class Slice
  attr_reader :layout, :cell

  def initialize(name)
    @layout = RBA::Layout.new
    @layout.dbu = 0.001
    @cell = @layout.create_cell(name)
    @index = {}
    LAYERS.each { |key, (layer, datatype)| @index[key] = @layout.layer(layer, datatype) }
  end

  def box(layer, x1, y1, x2, y2)
    raise "empty #{layer} box #{[x1, y1, x2, y2]}" if x2 <= x1 || y2 <= y1
    @cell.shapes(@index[layer]).insert(RBA::DBox.new(x1, y1, x2, y2))
  end

  def text(name, x, y)
    @cell.shapes(@index[:m1text]).insert(RBA::DText.new(name, RBA::DTrans.new(x, y)))
  end

  def pin(name, x1, y1, x2, y2)
    box(:metal1, x1, y1, x2, y2)
    box(:m1pin, x1, y1, x2, y2)
  end

  def merge
    [:activ, :gatpoly, :metal1, :psd].each do |layer|
      region = RBA::Region.new(@cell.shapes(@index[layer]))
      @cell.shapes(@index[layer]).clear
      @cell.shapes(@index[layer]).insert(region.merged)
    end
  end

  def write(path)
    @layout.write(path)
  end
end

def snap(value)
  (value / 0.005).round * 0.005
end

def snap_up(value)
  (value / 0.005 - 1e-6).ceil * 0.005
end

# ----------------------------------------------------------------------------------------------
# Common row
# ----------------------------------------------------------------------------------------------

def draw_row(slice, row, rules, width)
  height = row['height']
  half = row['rail_half']

  # Rails
  slice.pin('VSS', 0, -half, width, half)
  slice.pin('VDD', 0, height - half, width, height + half)
  slice.text('VSS', width / 2, 0)
  slice.text('VDD', width / 2, height)

  # Well and boundary
  slice.box(:nwell, -rules['NW_e'], row['nwell_y'], width + rules['NW_e'],
            height + row['tie_reach'] + rules['NW_e'])
  slice.box(:boundary, 0, 0, width, height)
end

# ----------------------------------------------------------------------------------------------
# Tap and end slice
# ----------------------------------------------------------------------------------------------

def draw_tap(stick, rules)
  row = stick['row']
  width = stick['sites'] * row['site']
  height = row['height']
  slice = Slice.new(stick['cell'])
  draw_row(slice, row, rules, width)

  side = row['side']
  cnt = rules['Cnt_a']
  x_centre = width / 2
  psd_margin = side - row['tap_psd_inset']

  # Substrate tie
  c_low = snap(row['tap_inset'] + cnt / 2)
  tie_edge = rules['Act_b'] / 2
  tie_height = rules['Act_d'] / (width - 2 * side)
  activ_top = snap_up([c_low + cnt + rules['Cnt_c'], tie_edge + tie_height].max)
  slice.box(:activ, side, tie_edge, width - side, activ_top)
  slice.box(:cont, x_centre - cnt / 2, c_low, x_centre + cnt / 2, c_low + cnt)
  slice.pin('VSS', side, 0, width - side, c_low + cnt + rules['M1_c1'])
  band = row['tie_reach'] + rules['pSD_c1']
  slice.box(:psd, 0, -band, width, band)
  slice.box(:psd, side - psd_margin, -band, width - side + psd_margin, activ_top + psd_margin)

  # Well tie
  c_high = snap(height - row['tap_inset'] - cnt / 2 - cnt)
  activ_bottom = [snap(c_high - rules['Cnt_c']), snap(height - tie_edge - tie_height)].min
  slice.box(:activ, side, activ_bottom, width - side, height - tie_edge)
  slice.box(:cont, x_centre - cnt / 2, c_high, x_centre + cnt / 2, c_high + cnt)
  slice.pin('VDD', side, c_high - rules['M1_c1'], width - side, height)

  slice.merge
  slice
end

# ----------------------------------------------------------------------------------------------
# Gate slice
# ----------------------------------------------------------------------------------------------

def draw_gate(stick)
  slice = Slice.new(stick['cell'])
  stick['shapes'].each do |shape|
    layer = shape['layer'].to_sym
    raise "unknown layer #{layer} in the stick" unless LAYERS.key?(layer)
    x1, y1, x2, y2 = shape['box']
    if shape['pin']
      slice.pin(shape['net'], x1, y1, x2, y2)
    else
      slice.box(layer, x1, y1, x2, y2)
    end
  end
  stick['labels'].each { |label| slice.text(label['net'], label['x'], label['y']) }
  height = stick['row']['height']
  slice.text('VSS', stick['width'] / 2, 0)
  slice.text('VDD', stick['width'] / 2, height)
  slice.merge
  slice
end

# ----------------------------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------------------------

raise 'give -rd stick=FILE' if $stick.nil? || $stick.empty?
raise 'give -rd gds=FILE' if $gds.nil? || $gds.empty?
stick = JSON.parse(File.read($stick))
rules = JSON.parse(File.read(stick['rules']))['drc_rules']

slice = case stick['kind']
        when 'tap' then draw_tap(stick, rules)
        when 'gate' then draw_gate(stick)
        else raise "unknown slice kind #{stick['kind']}"
        end
slice.write($gds)
puts "wrote #{$gds}"
