package rf;

  localparam real PI = 3.141592653589793;
  localparam real BOLTZMANN = 1.380649e-23;

  class cplx;
    real re, im;

    function new(real re_part = 0.0, real im_part = 0.0);
      re = re_part;
      im = im_part;
    endfunction
  endclass

  class matrix2;
    cplx a11, a12, a21, a22;

    function new(cplx m11, cplx m12, cplx m21, cplx m22);
      a11 = m11;
      a12 = m12;
      a21 = m21;
      a22 = m22;
    endfunction
  endclass

  // scalar arithmetic
  function automatic cplx add(cplx a, cplx b);
    cplx sum = new(a.re + b.re, a.im + b.im);
    return sum;
  endfunction

  function automatic cplx sub(cplx a, cplx b);
    cplx difference = new(a.re - b.re, a.im - b.im);
    return difference;
  endfunction

  function automatic cplx mul(cplx a, cplx b);
    cplx product = new(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
    return product;
  endfunction

  function automatic cplx scale(cplx a, real factor);
    cplx scaled = new(a.re * factor, a.im * factor);
    return scaled;
  endfunction

  function automatic cplx inv(cplx a);
    real norm = a.re * a.re + a.im * a.im;
    cplx reciprocal;
    if (norm == 0.0)
      $fatal(1, "rf: inverse of zero");
    reciprocal = new(a.re / norm, -a.im / norm);
    return reciprocal;
  endfunction

  function automatic cplx div(cplx a, cplx b);
    return mul(a, inv(b));
  endfunction

  function automatic real magsq(cplx a);
    return a.re * a.re + a.im * a.im;
  endfunction

  // admittance g + jwc, impedance r + jwl
  function automatic cplx admittance(real g, real c, real w);
    cplx y = new(g, w * c);
    return y;
  endfunction

  function automatic cplx impedance(real r, real l, real w);
    cplx z = new(r, w * l);
    return z;
  endfunction

  function automatic cplx parallel(cplx za, cplx zb);
    return div(mul(za, zb), add(za, zb));
  endfunction

  // two-port arithmetic
  function automatic matrix2 madd(matrix2 x, matrix2 y);
    matrix2 sum = new(add(x.a11, y.a11), add(x.a12, y.a12), add(x.a21, y.a21), add(x.a22, y.a22));
    return sum;
  endfunction

  function automatic matrix2 diagonal(cplx d1, cplx d2);
    cplx zero = new(0.0, 0.0);
    matrix2 m = new(d1, zero, zero, d2);
    return m;
  endfunction

  function automatic matrix2 minv(matrix2 m);
    cplx det = sub(mul(m.a11, m.a22), mul(m.a12, m.a21));
    cplx r = inv(det);
    matrix2 inverse = new(mul(m.a22, r), scale(mul(m.a12, r), -1.0),
                          scale(mul(m.a21, r), -1.0), mul(m.a11, r));
    return inverse;
  endfunction

  // series resistance r on both ports of an admittance matrix
  function automatic matrix2 behind(matrix2 y, real r);
    cplx series = new(r, 0.0);
    return minv(madd(minv(y), diagonal(series, series)));
  endfunction

endpackage
