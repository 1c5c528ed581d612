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
  metal2:    [10, 0],
  psd:       [14, 0],
  via1:      [19, 0],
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
    [:activ, :gatpoly, :metal1, :metal2, :psd].each do |layer|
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

class GateSlice
  def initialize(stick, rules)
    @stick = stick
    @rules = rules
    @row = stick['row']
    @rows = stick['rows']
    @gates = stick['gates']
    @gaps = stick['gaps']
    @length = rules['Gat_a']
    @cnt = rules['Cnt_a']
    @ext_contact = rules['Cnt_c'] + rules['Cnt_a'] + rules['Cnt_f']
    @ext_plain = rules['Act_c']
    @shared_gap = 2 * rules['Cnt_f'] + rules['Cnt_a']
  end

  # Gap widths
  def region_extent(region)
    region['contact'] ? @ext_contact : @ext_plain
  end

  def gap_width(index)
    gap = @gaps[index]
    ends = index == 0 || index == @gates.size
    %w[nmos pmos].map do |kind|
      regions = gap[kind]
      if ends
        region_extent(regions[0])
      elsif regions.size == 1
        @shared_gap
      else
        region_extent(regions[0]) + @rules['Act_b'] + region_extent(regions[1])
      end
    end.max
  end

  # Column positions
  def place
    widths = (0..@gates.size).map { |index| gap_width(index) }
    content = widths.sum + @gates.size * @length
    site = @row['site']
    @width = ((content + 2 * @row['side']) / site - 1e-6).ceil * site
    x = snap((@width - content) / 2)
    @gap_left = []
    @gap_right = []
    @gate_x = []
    widths.each_with_index do |w, index|
      @gap_left << x
      @gap_right << x + w
      x += w
      next if index == @gates.size
      @gate_x << x + @length / 2
      x += @length
    end
  end

  def gap_centre(index)
    (@gap_left[index] + @gap_right[index]) / 2
  end

  # Region x-range and contact centre
  def region_span(index, side, regions)
    left, right = @gap_left[index], @gap_right[index]
    if index == 0
      left = right - region_extent(regions[0])
      [left, right, right - @rules['Cnt_f'] - @cnt / 2]
    elsif index == @gates.size
      right = left + region_extent(regions[0])
      [left, right, left + @rules['Cnt_f'] + @cnt / 2]
    elsif regions.size == 1
      [left, right, (left + right) / 2]
    elsif side == 0
      [left, left + region_extent(regions[0]), left + @rules['Cnt_f'] + @cnt / 2]
    else
      [right - region_extent(regions[1]), right, right - @rules['Cnt_f'] - @cnt / 2]
    end
  end

  # Finger widths beside a gap
  def neighbour_widths(index, side, kind, regions)
    key = kind == 'nmos' ? 'wn' : 'wp'
    left = index > 0 ? @gates[index - 1][key] : nil
    right = index < @gates.size ? @gates[index][key] : nil
    if regions.size == 2
      side == 0 ? [left] : [right]
    else
      [left, right].compact
    end
  end

  def band(kind, width)
    if kind == 'nmos'
      [@rows['nmos_bottom'], @rows['nmos_bottom'] + width]
    else
      [@rows['pmos_top'] - width, @rows['pmos_top']]
    end
  end

  def track_y(kind, track)
    @rows[kind == 'nmos' ? 'nmos_tracks' : 'pmos_tracks'][track]
  end

  def draw
    place
    slice = Slice.new(@stick['cell'])
    draw_row(slice, @row, @rules, @width)
    height = @row['height']
    via_half = @rules['V1_a'] / 2
    via_reach = via_half + @rules['V1_c1']
    strap_half = @rows['strap_width'] / 2
    m2_half = @rules['Mn_a'] / 2
    m2_end = via_half + @rules['Vn_c1']
    strap_x = {}
    output_strap = nil

    # Gates and their Activ
    @gates.each_with_index do |gate, index|
      x = @gate_x[index]
      slice.box(:gatpoly, x - @length / 2, @rows['nmos_bottom'] - @rules['Gat_c'],
                x + @length / 2, @rows['pmos_top'] + @rules['Gat_c'])
      %w[nmos pmos].each do |kind|
        y1, y2 = band(kind, gate[kind == 'nmos' ? 'wn' : 'wp'])
        slice.box(:activ, x - @length / 2, y1, x + @length / 2, y2)
      end
    end

    # Diffusion regions, contacts and straps
    @gaps.each_with_index do |gap, index|
      %w[nmos pmos].each do |kind|
        regions = gap[kind]
        regions.each_with_index do |region, side|
          x1, x2, xc = region_span(index, side, regions)
          widths = neighbour_widths(index, side, kind, regions)
          y1, y2 = band(kind, widths.max)
          slice.box(:activ, x1, y1, x2, y2)
          next unless region['contact']

          c1, c2 = band(kind, widths.min)
          low = c1 + @rules['Cnt_c']
          high = c2 - @rules['Cnt_c']
          pitch = @cnt + @rules['Cnt_b']
          count = [((high - low + @rules['Cnt_b']) / pitch + 1e-6).floor, 1].max
          raise "region #{index} of #{kind} too narrow for a contact" if high - low < @cnt - 1e-6
          start = snap(low + ((high - low) - (count * @cnt + (count - 1) * @rules['Cnt_b'])) / 2)
          count.times do |k|
            y = start + k * pitch
            slice.box(:cont, xc - @cnt / 2, y, xc + @cnt / 2, y + @cnt)
          end
          s1 = start - @rules['M1_c1']
          s2 = start + count * @cnt + (count - 1) * @rules['Cnt_b'] + @rules['M1_c1']

          if region['net'] == 'VSS'
            s1 = 0
          elsif region['net'] == 'VDD'
            s2 = height
          end
          unless region['track'].nil?
            y = track_y(kind, region['track'])
            s1 = [s1, y - via_reach].min
            s2 = [s2, y + via_reach].max
            slice.box(:via1, xc - via_half, y - via_half, xc + via_half, y + via_half)
          end

          # Least Metal1 area, grown towards the pads
          short = @rules['M1_d'] / @rows['strap_width'] - (s2 - s1)
          if short > 0
            if kind == 'nmos'
              s2 = [snap_up(s2 + short), @rows['nmos_strap_top']].min
            else
              s1 = [snap(s1 - short - 0.0025), @rows['pmos_strap_bottom']].max
            end
          end
          if region['net'] == @stick['output']
            slice.pin(region['net'], xc - strap_half, s1, xc + strap_half, s2)
            slice.text(region['net'], xc, (s1 + s2) / 2)
            output_strap = true
          elsif %w[VDD VSS].include?(region['net'])
            slice.pin(region['net'], xc - strap_half, s1, xc + strap_half, s2)
          else
            slice.box(:metal1, xc - strap_half, s1, xc + strap_half, s2)
          end
          strap_x[[kind, index, side]] = xc
        end
      end
    end

    # Metal2 trunks and the output link
    link_x = gap_centre(@stick['link']['gap'])
    @stick['trunks'].each do |trunk|
      xs = trunk['slots'].map { |gap, side| strap_x.fetch([trunk['strip'], gap, side]) }
      xs << link_x unless trunk['link_gap'].nil?
      y = trunk['y']
      slice.box(:metal2, xs.min - m2_end, y - m2_half, xs.max + m2_end, y + m2_half)
    end
    y_low = track_y('nmos', 0)
    y_high = track_y('pmos', 0)
    slice.box(:metal2, link_x - m2_half, y_low - m2_half, link_x + m2_half, y_high + m2_half)

    # Gate pads
    pad_y = @rows['pad_y']
    poly_half = @cnt / 2 + @rules['Cnt_d']
    @stick['groups'].each do |group|
      first = @gate_x[group['first']]
      last = @gate_x[group['first'] + group['count'] - 1]
      x = group['pad'].key?('gate') ? @gate_x[group['pad']['gate']] : gap_centre(group['pad']['gap'])
      if group['count'] == 1
        slice.box(:gatpoly, x - poly_half, pad_y - poly_half, x + poly_half, pad_y + poly_half)
      else
        slice.box(:gatpoly, first - @length / 2, pad_y - poly_half, last + @length / 2, pad_y + poly_half)
      end
      slice.box(:cont, x - @cnt / 2, pad_y - @cnt / 2, x + @cnt / 2, pad_y + @cnt / 2)
      w = @rows['pad_width'] / 2
      h = @rows['pad_height'] / 2
      slice.pin(group['input'], x - w, pad_y - h, x + w, pad_y + h)
      slice.text(group['input'], x, pad_y)
    end
    raise 'no output strap' if output_strap.nil?

    # Select implant over the pull-up strip and on the ground rail
    # The rail band joins the kit cells' own, which would be too small alone between two slices.
    band = @row['tie_reach'] + @rules['pSD_c1']
    slice.box(:psd, 0, @rows['psd_bottom'], @width, @rows['psd_top'])
    slice.box(:psd, 0, -band, @width, band)

    slice.merge
    slice
  end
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
        when 'gate' then GateSlice.new(stick, rules).draw
        else raise "unknown slice kind #{stick['kind']}"
        end
slice.write($gds)
puts "wrote #{$gds}"
