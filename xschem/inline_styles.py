import re
import sys

# ImageMagick's own SVG renderer stops on xschem's style classes, so every
# class is written out on its element. Strokes are widened because the plot
# is drawn large and then scaled down.
WIDEN = 2.5

text = open(sys.argv[1]).read()
styles = {}
for name, body in re.findall(r'\.(l\d+)\{([^}]*)\}', text):
    body = ' '.join(body.split())
    styles[name] = re.sub(r'stroke-width: ([0-9.]+)',
                          lambda m: 'stroke-width: %.3f' % (WIDEN * float(m.group(1))), body)
if not styles:
    sys.exit(f'{sys.argv[1]}: no xschem layer styles found')

text = re.sub(r'<style.*?</style>', '', text, flags=re.S)
text = re.sub(r'class="(l\d+)"(?: style="([^"]*)")?',
              lambda m: 'style="%s %s"' % (styles[m.group(1)], m.group(2) or ''), text)
text = text.replace('<text ', '<text font-family="DejaVu Sans" ')
open(sys.argv[2], 'w').write(text)
